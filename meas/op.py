"""Operating-point tables of the front end, the TIA, the discriminator and the summing amplifier"""

import math
import os
import re
import sys
from pathlib import Path

from .waveform import MeasureError, guarded, read_text

# Blocks of the pixel: figure key, label, instance path
BLOCKS = (("front_end", "front end", "xdut.xfront"), ("tia", "TIA", "xdut.xamplifier"),
          ("discriminator", "discriminator", "xdut.xcomparator"), ("sum_amp", "summing amplifier", "xsummer"))

# Front-end nodes: label, instance path, net inside that instance
NODES = (("anode", "xfront", "in"),
         ("mirror input", "xfront", "m"),
         ("common-gate gate", "xfront", "gate"),
         ("booster gate", "xfront.xconveyor", "booster"),
         ("follower output", "xfront", "fo"),
         ("copy node", "xfront", "n"))

# Dark currents of the deck's runs: file suffix and label
CASES = (("0", "no dark current"), ("100u", "100 uA dark current"))

PARAMETERS = ("id", "gm", "vdsat", "vds")

# Region bounds
OFF_CURRENT = 1e-9
SHORTED_VDS = 1e-6
WEAK_GM_ID = 20
MODERATE_GM_ID = 10


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {word} is not finite")
    return value


# Simulator outputs

def mos_names(listing):
    """Flat names of the MOS instances in an expanded ngspice listing, in its order."""
    names = list(dict.fromkeys(re.findall(r"(?m)^\s*\d+\s*:\s*(m\.\S+)", listing)))
    if not names:
        raise MeasureError("the listing holds no MOS instance")
    return names


def read_mos(path):
    """Device parameters from ngspice print lines: {device: {parameter: value}}."""
    found = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: unexpected line {line.strip()!r}")
        device, parameter, word = match.groups()
        found.setdefault(device, {})[parameter] = number(word, path)
    if not found:
        raise MeasureError(f"{path} holds no device parameter")
    return found


def read_raw(path):
    """Values of a one-point ASCII raw file (an operating point): {vector: value}."""
    lines = read_text(path).splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        words = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ASCII raw file") from None
    if len(words) != count + 1:
        raise MeasureError(f"{path} holds {len(words) - 1} values for {count} vectors; expected one point")
    return {name: number(word, path) for name, word in zip(names, words[1:])}


# Device operating point

def model(device):
    """Kit model of a flat MOS name, m.<path>.m<model>."""
    return re.sub(r"^sky130_fd_pr__", "", device.split(".")[-1][1:])


def region(current, margin, gm_id):
    if current < OFF_CURRENT:
        return "off"
    mode = "sat" if margin >= 0 else "triode"
    level = "weak" if gm_id >= WEAK_GM_ID else "moderate" if gm_id >= MODERATE_GM_ID else "strong"
    return f"{mode} {level}"


def operating(device, values):
    """ID, gm/ID, vds - vdsat and region of one MOS.

    Magnitudes are taken, so that a PMOS gives vsd - vsdsat and its source current whatever
    sign convention the simulator prints.
    """
    missing = [parameter for parameter in PARAMETERS if parameter not in values]
    if missing:
        raise MeasureError(f"{device} has no {', '.join(missing)}")
    current = abs(values["id"])
    margin = abs(values["vds"]) - abs(values["vdsat"])
    gm_id = abs(values["gm"]) / current if current > 0 else math.inf
    # A MOS with its drain on its source and no current is a MOS capacitor.
    shape = "capacitor" if current < OFF_CURRENT and abs(values["vds"]) < SHORTED_VDS else region(current, margin, gm_id)
    return {"current": current, "gm_id": gm_id, "margin": margin, "region": shape}


# Netlist hierarchy

def netlist_lines(text):
    """Lower-case logical lines of a SPICE text, continuations joined, comments and control blocks left out."""
    lines, control = [], False
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw)[0].strip().lower()
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_deck(path):
    """A deck's lines with its relative includes in place."""
    path = Path(path)
    lines = []
    for line in netlist_lines(read_text(path)):
        include = re.fullmatch(r"\.include\s+['\"]?([^'\"]+)['\"]?", line)
        if include and not Path(include.group(1)).is_absolute():
            lines += read_deck(path.parent / include.group(1))
        elif not include:
            lines.append(line)
    return lines


def hierarchy(lines):
    """Subcircuits {name: (ports, instances)} and the top-level instances; an instance is (name, nodes, subcircuit)."""
    subcircuits, top, scope = {}, [], None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        plain = [word for word in words if "=" not in word]
        if words[0] == ".subckt":
            scope = []
            subcircuits[plain[1]] = (plain[2:], scope)
        elif words[0] == ".ends":
            scope = None
        elif words[0].startswith("x") and len(plain) >= 2:
            (top if scope is None else scope).append((plain[0], plain[1:-1], plain[-1]))
    return subcircuits, top


def instance_scopes(subcircuits, top):
    """(flat path, net map) of every subcircuit instance; the map takes a port to the flat net outside."""
    scopes, stack = [], [("", {}, top)]
    while stack:
        prefix, nets, instances = stack.pop()
        for name, nodes, subcircuit in instances:
            if subcircuit not in subcircuits:
                continue
            ports, body = subcircuits[subcircuit]
            if len(ports) != len(nodes):
                raise MeasureError(f"{prefix}{name} has {len(nodes)} nodes for the {len(ports)} ports of {subcircuit}")
            path = prefix + name
            inner = {port: nets.get(node, prefix + node) for port, node in zip(ports, nodes)}
            scopes.append((path, inner))
            stack.append((path + ".", inner, body))
    return scopes


def flat_net(scopes, path, net):
    """Flat name of net inside the one instance whose flat path ends with path."""
    found = [(flat, nets) for flat, nets in scopes if flat == path or flat.endswith("." + path)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances match {path}; expected one")
    flat, nets = found[0]
    return nets.get(net, f"{flat}.{net}")


# Tables

def block_devices(names, instance):
    return [name for name in names if name.startswith(f"m.{instance}.")]


def local_name(device, instance):
    return ".".join(device[len(f"m.{instance}."):].split(".")[:-1])


def columns(rows, header, groups=()):
    """Aligned text table; groups are (label, span) over the columns after the first two."""
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    index = 2
    for label, span in groups:
        short = len(label) - (sum(widths[index:index + span]) + 2 * (span - 1))
        widths[index + span - 1] += max(short, 0)
        index += span

    def line(row):
        return "  ".join(f"{str(cell):<{width}}" if index < 2 else f"{str(cell):>{width}}"
                         for index, (cell, width) in enumerate(zip(row, widths))).rstrip()

    lines = []
    if groups:
        cells, index = [" " * widths[0], " " * widths[1]], 2
        for label, span in groups:
            width = sum(widths[index:index + span]) + 2 * (span - 1)
            cells.append(f"{label:^{width}}")
            index += span
        lines.append("  ".join(cells).rstrip())
    return lines + [line(header), line(["-" * width for width in widths]), *map(line, rows)]


def device_table(devices, instance, runs):
    header = ["device", "model"] + ["ID uA", "gm/ID 1/V", "vds-vdsat mV", "region"] * len(runs)
    rows = []
    for device in devices:
        row = [local_name(device, instance), model(device)]
        for label, parameters, _ in runs:
            if device not in parameters:
                raise MeasureError(f"{device} was not printed in the run with {label}")
            point = operating(device, parameters[device])
            gm_id = "-" if point["region"] == "off" else f"{point['gm_id']:.3g}"
            row += [f"{1e6 * point['current']:.3g}", gm_id, f"{1000 * point['margin']:.0f}", point["region"]]
        rows.append(row)
    return columns(rows, header, [(label, 4) for label, _, _ in runs])


def node_table(scopes, runs):
    header = ["node", "net"] + ["V"] * len(runs)
    rows = []
    for label, path, net in NODES:
        flat = flat_net(scopes, path, net)
        row = [label, flat]
        for case, _, voltages in runs:
            if f"v({flat})" not in voltages:
                raise MeasureError(f"no voltage of {flat} ({label}) in the run with {case}")
            row.append(f"{voltages[f'v({flat})']:.4f}")
        rows.append(row)
    return columns(rows, header, [(case, 1) for case, _, _ in runs])


def report(corner, names, runs, scopes):
    """Text of the operating-point tables and the device count of each block; runs are (label, parameters, voltages)."""
    lines = [f"Operating point at {corner}, schematic",
             "PMOS rows hold magnitudes: vsd - vsdsat and the source current.", ""]
    counts = {}
    for key, label, instance in BLOCKS:
        devices = block_devices(names, instance)
        if not devices:
            raise MeasureError(f"no MOS under {instance} ({label})")
        counts[key] = len(devices)
        lines += [f"{label} ({instance})", *device_table(devices, instance, runs), ""]
    lines += ["front-end nodes", *node_table(scopes, runs)]
    return lines, counts


# Bench

def post(folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    print(f"reading the operating point at {corner} in {folder}", flush=True)
    names = mos_names(read_text(folder / "listing.txt"))
    runs = [(label, read_mos(folder / f"mos_idark_{suffix}.txt"), read_raw(folder / f"op_idark_{suffix}.raw"))
            for suffix, label in CASES]
    subcircuits, top = hierarchy(read_deck(folder / "run.sp"))
    lines, counts = report(corner, names, runs, instance_scopes(subcircuits, top))
    (folder / "op_table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    for key, count in counts.items():
        print(f"{key}_mos = {count}", flush=True)


def main(arguments):
    if arguments:
        print("usage: python -m meas.op (in the run folder given by SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return guarded(post, Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
