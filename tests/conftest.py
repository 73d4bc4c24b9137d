"""Printed figures for the tests"""

import re

import pytest

FIGURE = re.compile(r"^\s*([\w.()]+)\s*[=:]\s*(\S+)\s*$")


def figures(text):
    """{name: number} from the lines 'name = number' or 'name: number' of a printed text."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


@pytest.fixture
def printed(capsys):
    """The figures printed since the last call, with the whole text under the key 'text'."""
    def read():
        text = capsys.readouterr().out
        return {**figures(text), "text": text}
    return read
