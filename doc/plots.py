"""Datasheet plots from a sign-off run of ingtot.toml.

Generates doc/pulse_corners.png, doc/tot_model.png, doc/zin.png and doc/noise_density.png from the
tables that the pulse, model, zin and noise benches leave in the run folder (build/signoff/ingtot after
`signoff run signoff/ingtot.toml`). Each plot names its run folder in its title. With `characterisation
RECORD OUT_FOLDER`, it generates doc/zin_phase.png from the impedance data of the characterisation record.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas.characterise import read_zin_data  # noqa: E402
from meas.waveform import MeasureError, baseline, column, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TOT_LINE = re.compile(r"^(\d+) photoelectrons: TOT ([0-9.]+) ns on transistors, ([0-9.]+) ns in the model$", re.M)


def corner_file(run, bench, corner, name):
    path = run / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def figure(title):
    plot, axes = plt.subplots(figsize=(5.4, 3.4), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    return plot, axes


def save(plot, axes, path):
    axes.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)
    print(f"plots: wrote {path}")


def pulse(run, out):
    plot, axes = figure(f"1 photoelectron at tia_out, schematic channel with extracted core ({run.name})")
    for corner in CORNERS:
        table = read_table(corner_file(run, "pulse", corner, "pulse.txt"))
        time, output = column(table, "time"), column(table, "v(tia_out)")
        rest = baseline(time, output, 40e-9, 95e-9)
        shown = (time >= 90e-9) & (time <= 200e-9)
        axes.plot(1e9 * (time[shown] - 100e-9), 1e3 * (output[shown] - rest), label=corner)
    axes.set_xlabel("time after the photoelectron (ns)")
    axes.set_ylabel("tia_out above baseline (mV)")
    save(plot, axes, out / "pulse_corners.png")


def tot(run, out):
    plot, axes = figure(f"TOT, transistors (lines) and model (marks) ({run.name})")
    for corner in CORNERS:
        found = TOT_LINE.findall(corner_file(run, "model", corner, "command.log").read_text())
        if not found:
            raise MeasureError(f"no TOT lines in the model bench's log at {corner}")
        counts = [int(count) for count, _, _ in found]
        line, = axes.plot(counts, [float(value) for _, value, _ in found], label=corner)
        axes.plot(counts, [float(value) for _, _, value in found], "o", color=line.get_color(), markersize=4)
    axes.set_xscale("log")
    axes.set_xlabel("photoelectrons")
    axes.set_ylabel("TOT (ns)")
    save(plot, axes, out / "tot_model.png")


def spectrum(run, out, bench, name, vector, scale, title, label, png):
    plot, axes = figure(f"{title} ({run.name})")
    for corner in CORNERS:
        table = read_table(corner_file(run, bench, corner, name))
        axes.loglog(column(table, "frequency"), scale * column(table, vector), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(label)
    save(plot, axes, out / png)


def zin(run, out):
    spectrum(run, out, "zin", "zin.txt", "zmacro", 1, "Input impedance, sensor excluded, extracted core", "|Zin| (ohm)",
             "zin.png")


def noise(run, out):
    spectrum(run, out, "noise", "noise_density.txt", "onoise_spectrum", 1e9, "Output noise density at tia_out, extracted core",
             "noise density (nV/rtHz)", "noise_density.png")


def zin_phase(record, out):
    data = read_zin_data(record)
    plot, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(5.4, 5.0), dpi=100)
    magnitude.set_title(f"Input impedance, sensor excluded, extracted core ({record.name})", fontsize=9)
    for corner, (frequency, ohm, degrees) in data.items():
        magnitude.loglog(frequency, ohm, label=corner)
        phase.semilogx(frequency, degrees, label=corner)
    magnitude.set_ylabel("|Zin| (ohm)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, alpha=0.3)
    save(plot, magnitude, out / "zin_phase.png")


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "characterisation":
        try:
            zin_phase(Path(arguments[1]), Path(arguments[2]))
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) != 2:
        print("usage: python -m doc.plots RUN_FOLDER OUT_FOLDER | characterisation RECORD OUT_FOLDER", file=sys.stderr)
        return 2
    run, out = Path(arguments[0]), Path(arguments[1])
    try:
        for action in (pulse, tot, zin, noise):
            action(run, out)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
