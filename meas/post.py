"""Figures of the ingtot benches from the tables that their decks write"""

import math
import os
import re
import sys

import numpy as np

from .waveform import MeasureError, baseline, bench_main, fwhm, middlebrook, peak, phase_margin, pulses, read_table, read_text, column, worst

# Stimulus times of the decks (s)
FIRST_EVENT = 100e-9
SECOND_EVENT = 600e-9


def logic_level():
    try:
        return float(os.environ["SIGNOFF_VDD"]) / 2
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def show(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def tot_pulses(table, start, stop):
    return pulses(column(table, "time"), column(table, "v(tot_out)"), logic_level(), start, stop)


def single_tot(table):
    found = tot_pulses(table, FIRST_EVENT, math.inf)
    if len(found) != 1:
        raise MeasureError(f"expected one TOT pulse, found {len(found)}")
    rise, fall = found[0]
    return fall - rise


# Benches

def loop(folder):
    """Phase margin of each probed sensor capacitance: loop_<name>.txt holds the voltage and current injections."""
    margins = {}
    for path in sorted(folder.glob("loop_*.txt")):
        table = read_table(path, complex_values=True)
        gain = middlebrook(column(table, "driver_v"), column(table, "load_v"), column(table, "probe_i"))
        margins[path.stem[len("loop_"):]] = phase_margin(column(table, "frequency"), gain)
    if not margins:
        raise MeasureError(f"no loop_*.txt in {folder}")
    return margins


def booster_loop(folder):
    margins = loop(folder)
    for needed in ("100p", "68p"):
        if needed not in margins:
            raise MeasureError(f"the booster loop was not probed at {needed}")
    show("pm_deg", margins["100p"])
    show("pm68_deg", margins["68p"])


def single_loop(folder):
    margins = loop(folder)
    if list(margins) != ["100p"]:
        raise MeasureError(f"expected one probe run, found {', '.join(margins)}")
    show("pm_deg", margins["100p"])


def sum_loop(folder):
    """Worst phase margin of the summing amplifier's loops, then each loop at each line load."""
    margins = loop(folder)
    show("pm_deg", min(margins.values()))
    for name, margin in margins.items():
        show(f"pm_{name}_deg", margin)


def pulse(folder):
    table = read_table(folder / "pulse.txt")
    time, output = column(table, "time"), column(table, "v(tia_out)")
    rest = baseline(time, output, 40e-9, 95e-9)
    height, _ = peak(time, output, rest, FIRST_EVENT, time[-1])
    low, _ = peak(time, -output, -rest, FIRST_EVENT, time[-1])
    show("amplitude_mv", 1000 * height)
    show("fwhm_ns", 1e9 * fwhm(time, output, rest, FIRST_EVENT, time[-1]))
    show("undershoot_pct", 100 * max(low, 0) / height)


def kickback(folder):
    """Largest move of tia_out with the comparator firing against idle, in percent of the idle amplitude."""
    idle, firing = read_table(folder / "idle.txt"), read_table(folder / "firing.txt")
    if tot_pulses(idle, -math.inf, math.inf):
        raise MeasureError("the idle comparator fired")
    fired = len(tot_pulses(firing, FIRST_EVENT, math.inf))
    if fired != 1:
        raise MeasureError(f"expected one TOT pulse from the firing comparator, found {fired}")

    # Firing run on the idle run's time points
    time, quiet = column(idle, "time"), column(idle, "v(tia_out)")
    if time[0] < column(firing, "time")[0] or time[-1] > column(firing, "time")[-1]:
        raise MeasureError("the firing run does not span the idle run")
    moved = np.interp(time, column(firing, "time"), column(firing, "v(tia_out)"))
    rest = baseline(time, quiet, 40e-9, 95e-9)
    height, _ = peak(time, quiet, rest, FIRST_EVENT, time[-1])
    if height <= 0:
        raise MeasureError("the idle pulse does not rise above its baseline")
    difference = moved - quiet
    worst_at = int(np.argmax(abs(difference)))
    print(f"largest difference {1000 * difference[worst_at]:+.2f} mV at {1e9 * time[worst_at]:.2f} ns", flush=True)
    show("amplitude_mv", 1000 * height)
    show("kickback_pct", 100 * abs(difference[worst_at]) / height)


def readout_ok(folder):
    table = read_table(folder / "readout.txt")
    fired = len(tot_pulses(table, FIRST_EVENT, SECOND_EVENT))
    quiet = not tot_pulses(table, SECOND_EVENT, math.inf)
    print(f"photoelectron pulses: {fired}; 0.3 photoelectron quiet: {quiet}", flush=True)
    return int(fired == 1 and quiet)


def readout(folder):
    show("function_ok", readout_ok(folder))


def yield_(folder):
    show("fires_and_quiet", readout_ok(folder))


def inject(folder):
    sensor = single_tot(read_table(folder / "sensor.txt"))
    injected = single_tot(read_table(folder / "injected.txt"))
    show("tot_sensor_ns", 1e9 * sensor)
    show("tot_injected_ns", 1e9 * injected)
    show("tot_error_pct", 100 * abs(injected - sensor) / sensor)


def startup(folder):
    cases = {}
    for case in ("fast_ramp", "slow_ramp", "release"):
        table = read_table(folder / f"startup_{case}.txt")
        time = column(table, "time")
        settled = time >= time[-1] * 0.9
        if settled.sum() < 2:
            raise MeasureError(f"startup_{case}.txt has too few points in its last tenth")
        anode = column(table, "v(in)")[settled]
        reference = column(table, "v(vref)")[settled]
        current = -column(table, "i(vsupply)")[settled]
        error = float(max(abs(anode - reference)))
        cases[case] = int(error < 0.02 and float(min(current)) > 0.5e-3)
        print(f"{case}: anode error {1000 * error:.1f} mV, least supply current {1e6 * min(current):.0f} uA", flush=True)
        show(f"ok_{case}", cases[case])
    show("ok", min(cases.values()))


def noise(folder):
    path = folder / "contributors.txt"
    text = read_text(path)
    found = {name: float(value) for name, value in re.findall(r"(?m)^\s*onoise_total[_.](\S+)\s*=\s*(\S+)", text)}
    found = {name: value for name, value in found.items() if not any(name.startswith((f"{device}_", f"{device}.")) for device in found)}
    if not found:
        raise MeasureError(f"{path} lists no noise contributor")
    print("main output noise contributors (V rms, 10 kHz to 1 GHz):", flush=True)
    for name in sorted(found, key=found.get, reverse=True)[:8]:
        print(f"  {name}: {found[name]:.3g}", flush=True)
    name, value = worst(found)
    print(f"largest: {name}", flush=True)


BENCHES = {"booster_loop": booster_loop, "lf_loop": single_loop, "tia_loop": single_loop, "pulse": pulse,
           "vcm_loop": single_loop, "sum_loop": sum_loop, "kickback": kickback,
           "readout": readout, "yield": yield_, "inject": inject, "startup": startup, "noise": noise}


def main(arguments):
    return bench_main("meas.post", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
