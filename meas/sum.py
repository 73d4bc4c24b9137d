"""Figures of the pixel sum benches from the tables that their decks write"""

import sys

import numpy as np

from .post import FIRST_EVENT, show
from .waveform import MeasureError, baseline, bench_main, column, fwhm, peak, read_table

# Counts of the sum deck's pulses
HIGH_COUNTS = (1, 2, 5, 10, 20)
LOW_COUNTS = (10, 20, 50, 75, 100, 150)
DISABLED_COUNT = 20

# Charge of one photoelectron at the anode, the fixture's sensor: 12 uA, 1 ns rise, 40 ns decay (C)
PHOTOELECTRON = 12e-6 * (0.5e-9 + 40e-9)

# Each line's copy of the anode current
SHARES = {"i(vmeter_hi)": 1 / 4, "i(vmeter_lo)": 1 / 32}
LINEARITY_PCT = 5.0

# Windows of the deck (s)
REST = (40e-9, 95e-9)
STEP_AT = 1e-6


def amplitude(table, output):
    """Height of the positive pulse on an output or a line meter above its rest level (V or A)."""
    time, value = column(table, "time"), column(table, output)
    rest = baseline(time, value, *REST)
    height, _ = peak(time, value, rest, FIRST_EVENT, time[-1])
    if height <= 0:
        raise MeasureError(f"{output} does not rise above its baseline")
    return height


def charge(table, meter):
    """Charge that a line meter carries over the pulse, above its rest current (C)."""
    time, current = column(table, "time"), column(table, meter)
    rest = baseline(time, current, *REST)
    after = time >= REST[1]
    return float(np.trapezoid(current[after] - rest, time[after]))


def deviation_pct(values, reference):
    """Largest departure, in percent, of value per count from the reference count's."""
    if reference not in values:
        raise MeasureError(f"no run at the reference count {reference}")
    unit = values[reference] / reference
    return max(100 * abs(values[count] / (count * unit) - 1) for count in values)


def carried_count(peaks, reference):
    """Largest count up to which every count's peak stays within the linearity limit of the reference's."""
    unit = peaks[reference] / reference
    carried = None
    for count in sorted(peaks):
        if count < reference:
            continue
        if abs(peaks[count] / (count * unit) - 1) > LINEARITY_PCT / 100:
            break
        carried = count
    return carried


def step_height(table, output):
    """Largest move of an output from its level before the enable edge (V)."""
    time, value = column(table, "time"), column(table, output)
    rest = baseline(time, value, 0.5 * STEP_AT, STEP_AT)
    after = time >= STEP_AT
    if not after.any():
        raise MeasureError("the step run ends before the enable edge")
    return float(np.max(np.abs(value[after] - rest)))


def read_counts(folder, counts):
    return {count: read_table(folder / f"sum_{count}.txt") for count in counts}


# Benches

def show_photoelectron(table):
    """Print the high-gain photoelectron's amplitude and width from its run."""
    time, output = column(table, "time"), column(table, "v(out_hi)")
    rest = baseline(time, output, *REST)
    show("pe_mv", 1000 * amplitude(table, "v(out_hi)"))
    show("fwhm_ns", 1e9 * fwhm(time, output, rest, FIRST_EVENT, time[-1]))


def sum_pe(folder):
    show_photoelectron(read_table(folder / "sum_1.txt"))


def sum_(folder):
    tables = read_counts(folder, sorted(set(HIGH_COUNTS) | set(LOW_COUNTS)))
    show_photoelectron(tables[1])

    # High gain from one photoelectron
    high = {count: amplitude(tables[count], "v(out_hi)") for count in HIGH_COUNTS}
    show("hg_linearity_pct", deviation_pct(high, 1))

    # Low gain from ten, up to the count that the conveyor carries
    # The output's amplitude follows the line's peak, not its charge, so the conveyor's range is read from
    # the peak current on the channel's low-gain pin.
    carried = carried_count({count: amplitude(tables[count], "i(vmeter_lo)") for count in LOW_COUNTS}, 10)
    if carried is None:
        raise MeasureError("the low-gain line is not linear even at its reference count")
    low = {count: amplitude(tables[count], "v(out_lo)") for count in LOW_COUNTS if count <= carried}
    print(f"the conveyor carries {carried} photoelectrons within {LINEARITY_PCT:g} % on the low-gain line", flush=True)
    show("lg_count_pe", carried)
    show("lg_linearity_pct", deviation_pct(low, 10))

    # Enable steps, in photoelectrons of each output
    units = {"v(out_hi)": high[1], "v(out_lo)": low[10] / 10}
    steps = []
    for name in ("step_on", "step_off"):
        table = read_table(folder / f"{name}.txt")
        for output, unit in units.items():
            steps.append(step_height(table, output) / unit)
    show("enable_step_pe", max(steps))


def sum_share(folder):
    """Charge of a disabled channel on each line, in percent of the copy's nominal share of the anode charge."""
    disabled = read_table(folder / "disabled.txt")
    shares = [100 * abs(charge(disabled, meter)) / (share * DISABLED_COUNT * PHOTOELECTRON)
              for meter, share in SHARES.items()]
    show("disabled_share_pct", max(shares))


BENCHES = {"sum": sum_, "sum_pe": sum_pe, "sum_share": sum_share}


def main(arguments):
    return bench_main("meas.sum", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
