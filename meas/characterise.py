"""Characterisation figures of the ingtot channel for the datasheet"""

import math
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .crossings import check, figures, is_number, load_config, simple_table
from .post import FIRST_EVENT, SECOND_EVENT, logic_level, show, single_tot, tot_pulses
from .waveform import MeasureError, baseline, bench_main, column, crossings, fwhm, guarded, peak, read_table, read_text

# Stimulus of the settling bench (s): supply ramp from 0, test_en up and down, pz_en down and up
SETTLING_EVENTS = (("power", 0.0), ("test_on", 100e-6), ("test_off", 150e-6), ("bypass_on", 200e-6),
                   ("bypass_off", 250e-6))
SETTLING_STOP = 300e-6
SETTLING_TOLERANCE = 1e-3

# Photoelectron counts of the TOT bench and threshold multiples of the threshold bench
COUNTS = (1, 2, 5, 10, 20, 50)
MULTIPLES = ("0.25", "0.5", "1", "2", "4")

# Dark currents of the dark bench (file suffix, uA)
DARK_LEVELS = (("0", 0), ("50u", 50), ("100u", 100))

# Cases of the readout range bench, in its order
READOUT_CASES = (("vref1v0", 1.0, 0), ("vref1v2", 1.2, 0), ("dark0", 1.1, 0), ("dark50", 1.1, 50),
                 ("dark100", 1.1, 100))

# Decade points of the impedance table (Hz)
DECADES = (("10k", 1e4), ("100k", 1e5), ("1meg", 1e6), ("10meg", 1e7), ("100meg", 1e8), ("1g", 1e9))


# Waveform steps

def settle(time, value, start, stop, tolerance):
    """Time after start until value stays within tolerance of its final level, and that level.

    The final level is the mean over the last tenth of [start, stop]. A value still outside the
    tolerance after 80 % of the window has not settled."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    final = baseline(time, value, stop - (stop - start) / 10, stop)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    away = inside[np.abs(value[inside] - final) > tolerance]
    if not len(away):
        return 0.0, final
    last = away[-1]
    if last + 1 >= len(time):
        raise MeasureError(f"the value has not settled by {stop:.4g} s")
    # Interpolate the last exit from the tolerance band
    edge = final + math.copysign(tolerance, value[last] - final)
    share = (edge - value[last]) / (value[last + 1] - value[last])
    moment = time[last] + min(max(share, 0.0), 1.0) * (time[last + 1] - time[last])
    if moment - start > 0.8 * (stop - start):
        raise MeasureError(f"the value has not settled within {1e6 * 0.8 * (stop - start):.4g} us of {start:.4g} s")
    return moment - start, final


def first_crossing(time, value, level, start, sense=1):
    """Time of the first crossing of level after start, rising (+1) or falling (-1)."""
    for moment, way in crossings(time, value, level):
        if way == sense and moment >= start:
            return moment
    raise MeasureError(f"no {'rising' if sense > 0 else 'falling'} crossing of {level:.4g} after {start:.4g} s")


def edges(time, value, low, high, start):
    """10 to 90 % rise and 90 to 10 % fall times of the first pulse after start between low and high."""
    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    rise_start = first_crossing(time, value, ten, start, 1)
    rise = first_crossing(time, value, ninety, rise_start, 1) - rise_start
    fall_start = first_crossing(time, value, ninety, rise_start + rise, -1)
    fall = first_crossing(time, value, ten, fall_start, -1) - fall_start
    return rise, fall


def slope_at(time, value, level, start):
    """Slope (per s) of value where it first rises through level after start."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    moment = first_crossing(time, value, level, start, 1)
    index = int(np.searchsorted(time, moment))
    low, high = max(index - 2, 0), min(index + 2, len(time) - 1)
    if time[high] <= time[low]:
        raise MeasureError("too few points around the crossing for a slope")
    return float((value[high] - value[low]) / (time[high] - time[low]))


def undershoot(time, value, rest, start):
    """Depth below rest after the pulse that starts at start, over the pulse's height (a fraction)."""
    height, when = peak(time, value, rest, start, time[-1])
    if height <= 0:
        raise MeasureError("the pulse does not rise above its baseline")
    depth, _ = peak(time, -np.asarray(value, float), -rest, when, time[-1])
    return max(depth, 0.0) / height


def impedance_at(frequency, impedance, point):
    """Magnitude (ohm) and phase (deg) of a complex impedance at point, interpolated in log frequency."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:.4g} Hz lies outside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    where = np.log10(frequency)
    magnitude = np.interp(math.log10(point), where, np.abs(impedance))
    phase = np.interp(math.log10(point), where, np.degrees(np.unwrap(np.angle(impedance))))
    return float(magnitude), float(phase)


def printed_values(path):
    """{name: value} from an ngspice print of scalars written to a file."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", read_text(path)):
        try:
            found[name] = float(word)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {word} is not a number") from None
    return found


def printed(path, name):
    found = printed_values(path)
    if name not in found or not math.isfinite(found[name]):
        raise MeasureError(f"{path} holds no value of {name}")
    return found[name]


# Benches

def settling(folder):
    table = read_table(folder / "settling.txt")
    time = column(table, "time")
    output, anode = column(table, "v(tia_out)"), column(table, "v(in)")
    ends = [start for _, start in SETTLING_EVENTS[1:]] + [SETTLING_STOP]
    previous = None
    for (name, start), stop in zip(SETTLING_EVENTS, ends):
        taken, final = settle(time, output, start, stop, SETTLING_TOLERANCE)
        show(f"{name}_us", 1e6 * taken)
        if previous is None:
            show("baseline_v", final)
            anode_taken, _ = settle(time, anode, start, stop, SETTLING_TOLERANCE)
            show("power_anode_us", 1e6 * anode_taken)
        else:
            show(f"{name}_step_mv", 1000 * (final - previous))
        previous = final


def zin_phase(folder):
    table = read_table(folder / "zin_phase.txt", complex_values=True)
    frequency, impedance = column(table, "frequency"), column(table, "zmacro")
    for name, point in DECADES:
        magnitude, phase = impedance_at(frequency, impedance, point)
        show(f"zin_{name}_ohm", magnitude)
        show(f"zin_{name}_deg", phase)


def tot(folder):
    level = logic_level()
    values = printed_values(folder / "threshold.txt")
    for name in ("base_nominal", "amplitude", "threshold"):
        if name not in values:
            raise MeasureError(f"threshold.txt holds no {name}")
    show("baseline_v", values["base_nominal"])
    show("amplitude_mv", 1000 * values["amplitude"])
    show("vth_v", values["threshold"])
    delays = {}
    for count in COUNTS:
        table = read_table(folder / f"tot_{count}.txt")
        show(f"tot_{count}pe_ns", 1e9 * single_tot(table))
        delays[count] = first_crossing(column(table, "time"), column(table, "v(tot_out)"), level, FIRST_EVENT) - FIRST_EVENT
        show(f"delay_{count}pe_ns", 1e9 * delays[count])
    show("walk_ns", 1e9 * (delays[COUNTS[0]] - delays[COUNTS[-1]]))
    single = read_table(folder / f"tot_{COUNTS[0]}.txt")
    time, output = column(single, "time"), column(single, "v(tia_out)")
    show("undershoot_pct", 100 * undershoot(time, output, baseline(time, output, 40e-9, 95e-9), FIRST_EVENT))
    rise, fall = edges(time, column(single, "v(tot_out)"), 0.0, 2 * level, FIRST_EVENT)
    show("tot_rise_ps", 1e12 * rise)
    show("tot_fall_ps", 1e12 * fall)


def tot_threshold(folder):
    for multiple in MULTIPLES:
        table = read_table(folder / f"threshold_{multiple}.txt")
        show(f"tot_{multiple.replace('.', 'p')}a1_ns", 1e9 * single_tot(table))


def dark(folder):
    for suffix, current in DARK_LEVELS:
        idle = read_table(folder / f"dark_idle_{suffix}.txt")
        time, output = column(idle, "time"), column(idle, "v(tia_out)")
        rest = baseline(time, output, 40e-9, 95e-9)
        height, _ = peak(time, output, rest, FIRST_EVENT, time[-1])
        if height <= 0:
            raise MeasureError(f"the photoelectron does not rise above the baseline at {current} uA")
        noise = printed(folder / f"dark_noise_{suffix}.txt", "onoise_total")
        used = read_table(folder / f"dark_{suffix}.txt")
        used_time, used_output = column(used, "time"), column(used, "v(tia_out)")
        used_height, _ = peak(used_time, used_output, rest, FIRST_EVENT, used_time[-1])
        slope = slope_at(used_time, used_output, rest + height / 2, FIRST_EVENT)
        if slope <= 0:
            raise MeasureError(f"tia_out falls through the threshold at {current} uA")
        show(f"baseline_{current}ua_v", rest)
        show(f"a1_{current}ua_mv", 1000 * height)
        show(f"fwhm_{current}ua_ns", 1e9 * fwhm(time, output, rest, FIRST_EVENT, time[-1]))
        show(f"a1_used_{current}ua_mv", 1000 * used_height)
        show(f"noise_{current}ua_mv", 1000 * noise)
        show(f"noise_ratio_{current}ua", noise / height)
        show(f"jitter_{current}ua_ps", 1e12 * noise / slope)


def readout_range(folder):
    bases = {}
    for number, (name, vref, current) in enumerate(READOUT_CASES, start=1):
        table = read_table(folder / f"readout_{number}.txt")
        time = column(table, "time")
        fired = len(tot_pulses(table, FIRST_EVENT, SECOND_EVENT))
        quiet = not tot_pulses(table, SECOND_EVENT, math.inf)
        print(f"{name}: photoelectron pulses {fired}, 0.3 photoelectron quiet {quiet}", flush=True)
        error = baseline(time, column(table, "v(in)"), 40e-9, 95e-9) - baseline(time, column(table, "v(vref)"), 40e-9, 95e-9)
        if vref == READOUT_CASES[-1][1]:
            bases[current] = baseline(time, column(table, "v(tia_out)"), 40e-9, 95e-9)
        show(f"function_{name}", int(fired == 1 and quiet))
        show(f"anode_error_{name}_mv", 1000 * abs(error))
    for current in sorted(bases)[1:]:
        show(f"baseline_shift_{current}ua_mv_per_ua", 1000 * (bases[current] - bases[0]) / current)


# Record

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TITLE = "Channel characterisation"

# What each bench measures, the corners it runs at, and the figures that it must print
RECORD = {
    "power": ("Idle supply current (A, negative into the macro) and power, averaged from 100 to 300 ns of a "
              "transient with no light.", CORNERS, ["supply_current", "power_mw"]),
    "settling": ("Time (us) for tia_out and the anode to stay within 1 mV of their final levels after a 10 us "
                 "supply ramp from 0, counted from the ramp's start; then the time for tia_out and its baseline step "
                 "(mV) after test_en rises (test_on) and falls (test_off) and after pz_en falls (bypass_on) and "
                 "rises (bypass_off), each 50 us apart.", CORNERS,
                 ["power_us", "baseline_v", "power_anode_us", "test_on_us", "test_on_step_mv", "test_off_us",
                  "test_off_step_mv", "bypass_on_us", "bypass_on_step_mv", "bypass_off_us", "bypass_off_step_mv"]),
    "zin_phase": ("Input impedance with the sensor's admittance subtracted: the two figures of the impedance "
                  "measurement to 100 MHz, then magnitude (ohm) and phase (deg) at each decade to 1 GHz.", CORNERS,
                  ["zin_ohm", "zin_peak_ohm"] + [f"zin_{name}_{unit}" for name, _ in DECADES for unit in ("ohm", "deg")]),
    "tot": ("Baseline, amplitude A1 and the threshold at half A1 above the baseline; then, at that threshold, the "
            "TOT (ns) and the delay of the rising edge of tot_out after the sensor pulse starts (ns) at each "
            "photoelectron count, the walk of that edge from 1 to 50 photoelectrons, the undershoot of the 1 "
            "photoelectron pulse (% of A1) and the 10-90 % rise and fall of tot_out into its load (ps).", CORNERS,
            ["baseline_v", "amplitude_mv", "vth_v"] + [f"{kind}_{count}pe_ns" for count in COUNTS for kind in ("tot", "delay")]
            + ["walk_ns", "undershoot_pct", "tot_rise_ps", "tot_fall_ps"]),
    "tot_threshold": ("TOT (ns) of 10 photoelectrons with the threshold at 0.25, 0.5, 1, 2 and 4 A1 above the "
                      "baseline, at tt only.", ("tt",), [f"tot_{multiple.replace('.', 'p')}a1_ns" for multiple in MULTIPLES]),
    "dark": ("At 0, 50 and 100 uA of dark current into the anode: baseline (V), A1 (mV) and FWHM (ns) of 1 "
             "photoelectron with the comparator held idle (threshold at the supply); A1 again with the threshold at "
             "half that A1 above the baseline (a1_used, with the comparator's kick-back); output noise from 10 kHz "
             "to 1 GHz with the dark current's shot noise, 2 q I_dark, at the anode (mV rms) and its ratio to the "
             "idle A1; and the jitter estimate, that noise over the slope of tia_out where it crosses the threshold "
             "(ps).", CORNERS,
             [f"{kind}_{current}ua_{unit}" for _, current in DARK_LEVELS for kind, unit in
              (("baseline", "v"), ("a1", "mv"), ("fwhm", "ns"), ("a1_used", "mv"), ("noise", "mv"), ("jitter", "ps"))]
             + [f"noise_ratio_{current}ua" for _, current in DARK_LEVELS]),
    "psrr": ("Rejection from vdd to tia_out, -20 log10 |v(tia_out)/v(vdd)| (dB): a negative value is gain.",
             CORNERS, ["psrr_1k_db", "psrr_100k_db", "psrr_10meg_db"]),
    "readout_range": ("The main function (1 when a photoelectron fires once and 0.3 of one does not, at half A1 "
                      "above the baseline) and the anode DC error against vref (mV), with vref at 1.0 and 1.2 V and "
                      "no dark current, and with vref at 1.1 V and 0, 50 and 100 uA of dark current; and the baseline "
                      "shift for each microampere of dark current (mV/uA).", CORNERS,
                      [f"{kind}_{name}{unit}" for name, _, _ in READOUT_CASES for kind, unit in (("function", ""), ("anode_error", "_mv"))]
                      + [f"baseline_shift_{current}ua_mv_per_ua" for _, _, current in READOUT_CASES[3:]]),
}

LEAVES = ("fe_core", "pz_filter", "tia", "discriminator", "bias_gen", "test_inject")


def check_benches(config, benches):
    check(config, benches)
    for name in benches:
        if name not in RECORD:
            raise MeasureError(f"the record has no place for bench {name}")


def check_netlists(folder, bench, corners):
    """Every run simulated each leaf of the channel from its drawing."""
    for corner in corners:
        lines = read_text(Path(folder) / bench / "spec" / bench / corner / "cells.spice").splitlines()
        drawn = {line[2:].split(",")[0] for line in lines
                 if line.startswith("* ") and "," in line and "extract" in line.lower()}
        if drawn != set(LEAVES):
            missing = sorted(set(LEAVES) - drawn)
            raise MeasureError(f"{bench} at {corner} simulated {', '.join(missing)} from the schematic")


def bench_table(folder, bench):
    about, corners, expected = RECORD[bench]
    printed = figures(read_text(Path(folder) / f"{bench}.log"), bench, corners, numeric=False)
    for corner in corners:
        for name in expected:
            if not is_number(printed[corner].get(name, "")):
                raise MeasureError(f"{bench} printed no single number {name} at {corner}")
    check_netlists(folder, bench, corners)
    rows = [[name, *(printed[corner][name] for corner in corners)] for name in expected]
    return about, simple_table(["figure", *corners], rows)


def zin_data(folder, step=2):
    """Frequency, magnitude and phase at each corner, every step-th point of the impedance sweep."""
    columns, frequency = [], None
    for corner in CORNERS:
        table = read_table(Path(folder) / "zin_phase" / "spec" / "zin_phase" / corner / "zin_phase.txt", complex_values=True)
        here, impedance = column(table, "frequency"), column(table, "zmacro")
        if frequency is not None and (len(here) != len(frequency) or np.any(here != frequency)):
            raise MeasureError(f"the impedance sweep at {corner} has other frequencies")
        frequency = here
        columns.append([f"{value:.4g}" for value in np.abs(impedance)[::step]])
        columns.append([f"{value:.4g}" for value in np.degrees(np.unwrap(np.angle(impedance)))[::step]])
    rows = [[f"{value:.4g}", *cells] for value, *cells in zip(frequency[::step], *columns)]
    header = ["frequency_hz", *(f"{corner}_{unit}" for corner in CORNERS for unit in ("ohm", "deg"))]
    return simple_table(header, rows)


def read_zin_data(path):
    """{corner: (frequency, magnitude, phase)} from the impedance data of a written record."""
    lines = read_text(path).splitlines()
    try:
        start = lines.index("Input impedance data")
        header = next(number for number in range(start, len(lines)) if lines[number].startswith("frequency_hz"))
    except (ValueError, StopIteration):
        raise MeasureError(f"{path} holds no input impedance data") from None
    names = lines[header].split()
    rows = []
    for line in lines[header + 2:]:
        if not line.strip() or line.startswith("="):
            break
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}: the impedance data has a line that is not numbers") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: the impedance data is short or ragged")
    table = np.array(rows)
    found = {}
    for corner in CORNERS:
        if f"{corner}_ohm" not in names or f"{corner}_deg" not in names:
            raise MeasureError(f"{path}: no impedance data at {corner}")
        found[corner] = (table[:, 0], table[:, names.index(f"{corner}_ohm")], table[:, names.index(f"{corner}_deg")])
    return found


def tree_state():
    """Commit of the tree, and whether it had changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"can't read the tree's commit: {error}") from None
    return commit + (" with uncommitted changes" if dirty else "")


def document(folder, benches, moment, tree):
    lines = [".. Generated by make characterise. Run it again rather than edit this file.", "",
             TITLE, "=" * len(TITLE), "",
             f"Generated by ``make characterise`` from the run in ``{folder}`` that ended at {moment} UTC, on tree",
             f"{tree}. Each bench ran with ``signoff sim sweeps/characterise.toml BENCH --corner CORNERS -j 1``:",
             "every block is simulated from its extracted layout, with the channel's top-level wire loads.",
             "These runs are not part of CI, and this record judges no row.",
             "Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, low passives), ss_hot (1.62 V, 85 C, high passives),",
             "ff_cold (1.98 V, -40 C, low passives), ff_hot (1.62 V, 85 C, high passives).", ""]
    for bench in benches:
        about, table = bench_table(folder, bench)
        lines += [bench, "-" * len(bench), "", about, "", *table, ""]
    if "zin_phase" in benches:
        lines += ["Input impedance data", "--------------------", "",
                  "Magnitude (ohm) and phase (deg) of the input impedance, sensor excluded, for the plot.", "",
                  *zin_data(folder), ""]
    return "\n".join(lines)


def record(arguments):
    if len(arguments) >= 3 and arguments[0] == "check":
        check_benches(load_config(arguments[1], ".", own_corners=False), arguments[3:])
        tree = tree_state()
        Path(arguments[2]).mkdir(parents=True, exist_ok=True)
        (Path(arguments[2]) / "tree.txt").write_text(tree + "\n")
        print(f"characterise: {len(arguments) - 3} benches on tree {tree}", flush=True)
    elif len(arguments) >= 4 and arguments[0] == "write":
        config_path, folder, output, benches = arguments[1], arguments[2], arguments[3], arguments[4:]
        check_benches(load_config(config_path, ".", own_corners=False), benches)
        logs = [Path(folder) / f"{bench}.log" for bench in benches]
        try:
            stamp = max(path.stat().st_mtime for path in logs)
        except OSError as error:
            raise MeasureError(f"can't read a run log: {error}") from None
        moment = datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M")
        tree_path = Path(folder) / "tree.txt"
        tree = read_text(tree_path).strip()
        if not tree:
            raise MeasureError(f"{tree_path} is empty")
        Path(output).write_text(document(folder, benches, moment, tree))
        print(f"wrote {output}", flush=True)
    else:
        raise MeasureError("usage: python -m meas.characterise check CONFIG FOLDER BENCH... | write CONFIG FOLDER OUTPUT BENCH...")


BENCHES = {"settling": settling, "zin_phase": zin_phase, "tot": tot, "tot_threshold": tot_threshold, "dark": dark,
           "readout_range": readout_range}


def main(arguments):
    if arguments and arguments[0] in ("check", "write"):
        return guarded(record, arguments)
    return bench_main("meas.characterise", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
