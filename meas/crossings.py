"""Corner-crossing table from the runs of make crossings"""

import math
import re
import sys
import tomllib
from pathlib import Path

from .waveform import MeasureError, guarded, read_rows, read_text

TITLE = "Corner crossings"


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is not TOML: {error}") from None


def load_config(path, root, own_corners=True):
    """The configuration's own corners, and the benches and rows of it and its includes."""
    own = read_toml(path)
    config = {"corner": list(own.get("corner", [])), "bench": [], "spec": []}
    pending, seen = [Path(path)], set()
    while pending:
        current = pending.pop()
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        data = own if current == Path(path) else read_toml(current)
        for key in ("bench", "spec"):
            config[key] += data.get(key, [])
        includes = data.get("include", [])
        pending += [Path(root) / name for name in ([includes] if isinstance(includes, str) else includes)]
    if own_corners and not config["corner"]:
        raise MeasureError(f"{path} names no corner of its own")
    return config


def check(config, benches):
    known = [bench["name"] for bench in config["bench"]]
    unknown = [name for name in benches if name not in known]
    if unknown:
        raise MeasureError(f"no bench {', '.join(unknown)} in the configuration; it has {', '.join(known)}")
    if not benches:
        raise MeasureError("no bench to run")


# Run outputs

def figures(log, bench, corners, numeric=True):
    """{corner: {figure: printed value}} from the summary lines of a signoff sim log.

    With numeric False a figure that the deck printed more than once may read as a range (low..high),
    kept as text."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"{re.escape(bench)} (\S+): (.*)", line.strip())
        if not match or match.group(1) not in corners:
            continue
        corner, summary = match.groups()
        values = {}
        for word in summary.split(", "):
            pair = re.fullmatch(r"(\w+)=(\S+)", word)
            if not pair or (numeric and not is_number(pair.group(2))):
                raise MeasureError(f"{bench} at {corner}: {summary}")
            values[pair.group(1)] = pair.group(2)
        found[corner] = values
    for corner in corners:
        if corner not in found:
            raise MeasureError(f"{bench} printed no figures at {corner}")
    names = list(found[corners[0]])
    for corner in corners:
        for name in set(names) ^ set(found[corner]):
            raise MeasureError(f"figure {name} of {bench} is missing at {corner if name in names else corners[0]}")
    return found


def verdicts(log):
    """{row: signoff's status word} from the row lines of a signoff sim log."""
    return {name: status for name, status in re.findall(r"(?m)^row (\S+), ([^:]+):", log)}


def row_values(path):
    """{(row, corner): value} from a values.csv that signoff wrote."""
    rows = read_rows(path)
    try:
        return {(row["row"], row["where"]): float(row["value"]) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{path} is not a table of row values") from None


def is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


# Rows

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at {word} {row[key]:g}{unit}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(parts) + " (stretch)" * bool(row.get("stretch"))


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def judge(row, values, corners, status):
    """Verdict of a row over the crossings, checked against signoff's own."""
    missed = [corner for corner in corners if not meets(row, values[corner])]
    if status is None:
        raise MeasureError(f"signoff gave no verdict on row {row['name']}")
    if status.startswith("met") != (not missed):
        raise MeasureError(f"row {row['name']}: signoff says {status}, the values miss at {', '.join(missed) or 'no corner'}")
    if not missed:
        return "met"
    return "missed at every crossing" if len(missed) == len(corners) else "missed at " + ", ".join(missed)


# Document

def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def corner_table(corners):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
             corner.get("res", "nominal"), corner.get("cap", "nominal")] for corner in corners]
    return simple_table(["corner", "process", "supply", "temperature", "res", "cap"], rows)


def figure_table(config, folder, benches):
    corners = [corner["name"] for corner in config["corner"]]
    lines = []
    for bench in benches:
        print(f"reading {bench}", flush=True)
        log = read_text(Path(folder) / f"{bench}.log")
        printed = figures(log, bench, corners)
        rows = [row for row in config["spec"] if row.get("figure", "").rpartition(".")[0] == bench]
        values = row_values(Path(folder) / bench / "spec" / "values.csv") if rows else {}
        status = verdicts(log)
        for name in printed[corners[0]]:
            cells = [printed[corner][name] for corner in corners]
            judged = [row for row in rows if row["figure"] == f"{bench}.{name}"]
            if not judged:
                lines.append([bench, name, "", *cells, "", ""])
            for row in judged:
                try:
                    at = {corner: values[(row["name"], corner)] for corner in corners}
                except KeyError as missing:
                    raise MeasureError(f"row {row['name']} has no value at {missing.args[0][1]}") from None
                verdict = judge(row, at, corners, status.get(row["name"]))
                lines.append([bench, name, row["name"], *cells, limit_text(row), verdict])
        for row in rows:
            if row["figure"].rpartition(".")[2] not in printed[corners[0]]:
                raise MeasureError(f"row {row['name']} wants {row['figure']}, which {bench} did not print")
    return simple_table(["bench", "figure", "row", *corners, "limit", "verdict"], lines)


def document(config, folder, benches):
    lines = [".. Generated by make crossings from schematic simulations. Run it again rather than edit this file.",
             "", TITLE, "=" * len(TITLE), "",
             "This file is generated by ``make crossings`` from simulations of the schematic. It holds the",
             "shortest bench of each block at the corner combinations that the five locked corners leave out.",
             "These runs are not part of CI. A row missed here gates nothing, so read it before you close a block.",
             "", "Corners", "-------", "", *corner_table(config["corner"]), "",
             "Figures", "-------", "",
             "Each value is the figure as the bench printed it at that corner. Where a specification row",
             "reads the figure, its limit and its verdict over the crossings follow.", "",
             *figure_table(config, folder, benches)]
    return "\n".join(lines) + "\n"


def run(arguments):
    if len(arguments) >= 2 and arguments[0] == "check":
        config = load_config(arguments[1], ".")
        check(config, arguments[2:])
        print(f"crossings: {len(arguments) - 2} benches at {', '.join(corner['name'] for corner in config['corner'])}", flush=True)
    elif len(arguments) >= 4 and arguments[0] == "write":
        config_path, folder, output, benches = arguments[1], arguments[2], arguments[3], arguments[4:]
        config = load_config(config_path, ".")
        check(config, benches)
        text = document(config, folder, benches)
        Path(output).write_text(text)
        print(f"wrote {output}", flush=True)
    else:
        raise MeasureError("usage: python -m meas.crossings check CONFIG BENCH... | write CONFIG FOLDER OUTPUT BENCH...")


def main(arguments):
    return guarded(run, arguments)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
