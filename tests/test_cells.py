"""Lint of the cell netlists"""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
KIT_NAME = re.compile(r"^X[MRC][a-z0-9_]+$")
OWN_NAME = re.compile(r"^x[a-z0-9_]+$")
KIT_LETTER = {"nfet": "M", "pfet": "M", "res": "R", "cap": "C"}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


# Checker

def statements(text):
    """Netlist statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def junction(width, fingers):
    """ad, as, pd, ps of the kit's finger rule (um, um2)."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {"ad": drains * finger * 0.29, "as": sources * finger * 0.29,
            "pd": 2 * drains * (finger + 0.29), "ps": 2 * sources * (finger + 0.29)}


def check_instance(statement):
    """Problems of one instance statement; an empty list means it is clean."""
    tokens = statement.split()
    name = tokens[0]
    plain = [token for token in tokens[1:] if "=" not in token]
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            parameters[key.lower()] = value
    if not plain:
        return [f"{name}: no model or subcircuit"]
    model = plain[-1].lower()

    # Own subcircuits
    if not model.startswith("sky130_fd_pr__"):
        problems = [] if OWN_NAME.match(name) else [f"{name}: own subcircuit instance not named x..."]
        if "m" in parameters:
            problems.append(f"{name}: m= on an own subcircuit")
        return problems

    # Kit devices
    kind = model[len("sky130_fd_pr__"):].split("_")[0]
    problems = []
    if not KIT_NAME.match(name) or KIT_LETTER.get(kind) != name[1]:
        problems.append(f"{name}: kit {kind} not named X{KIT_LETTER.get(kind, '?')}lower_case")
    if kind not in ("nfet", "pfet"):
        return problems

    # Junction geometry
    values = {}
    for key in ("w", "nf", *JUNCTION):
        text = parameters.get(key, "1" if key == "nf" else None)
        if text is None:
            problems.append(f"{name}: {key} missing")
        elif not NUMBER.match(text):
            problems.append(f"{name}: {key}={text} is not a number")
        else:
            values[key] = float(text)
    if problems:
        return problems
    expected = junction(values["w"], int(values["nf"]))
    for key in JUNCTION:
        if abs(values[key] - expected[key]) > 0.005 * expected[key]:
            problems.append(f"{name}: {key}={values[key]:g}, finger rule gives {expected[key]:.4g}")
    return problems


def check_file(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"can't read {path}: {error}") from None
    instances = [statement for statement in statements(text)
                 if statement[0] in "Xx" or (statement[0] != "." and "sky130_fd_pr__" in statement.lower())]
    if not instances:
        raise NetlistError(f"{path} holds no instance")
    return [problem for statement in instances for problem in check_instance(statement)]


# Cell files

@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda path: path.name)
def test_cell_file(path):
    problems = check_file(path)
    print(f"{path.name}: {len(problems)} problems", flush=True)
    assert not problems, "\n".join(problems)


def test_cells_are_there():
    assert len(list(CELLS.glob("*.spice"))) >= 4


# Checker on known lines

RIGHT = "XMtail tail bias vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22"


def test_right_line_passes():
    assert check_instance(statements(RIGHT)[0]) == []
    assert check_instance("XMone a b c d sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58") == []


def test_even_fingers_put_the_extra_diffusion_on_the_source():
    assert junction(8, 2) == pytest.approx({"ad": 1.16, "as": 2.32, "pd": 8.58, "ps": 17.16})
    assert junction(12, 3) == pytest.approx({"ad": 2.32, "as": 2.32, "pd": 17.16, "ps": 17.16})


def test_halved_drain_area_fails():
    problems = check_instance(RIGHT.replace("ad=9.28", "ad=4.64"))
    assert len(problems) == 1 and "ad=" in problems[0]


def test_swapped_drain_and_source_fail():
    assert len(check_instance(RIGHT.replace("ad=9.28 as=10.44", "ad=10.44 as=9.28"))) == 2


def test_missing_source_perimeter_fails():
    problems = check_instance(RIGHT.replace(" ps=77.22", ""))
    assert problems == ["XMtail: ps missing"]


def test_expression_fails():
    problems = check_instance(RIGHT.replace("ad=9.28", "ad='int((16+1)/2)*64/16*0.29'"))
    assert len(problems) == 1 and "not a number" in problems[0]


def test_wrong_names_fail():
    assert check_instance(RIGHT.replace("XMtail", "XMTAIL"))
    assert check_instance(RIGHT.replace("XMtail", "XRtail"))
    assert check_instance(RIGHT.replace("XMtail", "Mtail"))
    assert check_instance("XRfeedback a b vss sky130_fd_pr__res_high_po w=0.35 l=60") == []
    assert check_instance("XRF a b vss sky130_fd_pr__res_high_po w=0.35 l=60")
    assert check_instance("xamplifier a b vdd vss tia") == []
    assert check_instance("XOTA a b vdd vss tia")


def test_multiplier_on_own_subcircuit_fails():
    problems = check_instance("xamplifier a b vdd vss tia m=2")
    assert problems == ["xamplifier: m= on an own subcircuit"]


def test_continuation_and_comments():
    text = f"* title\n{RIGHT.replace(' ps=77.22', '')} $ 80 uA\n+ ps=77.22 $ joined\n"
    assert [check_instance(statement) for statement in statements(text)] == [[]]


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        check_file(tmp_path / "missing.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe\x00XM\x80")
    with pytest.raises(NetlistError):
        check_file(garbled)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(NetlistError):
        check_file(empty)
