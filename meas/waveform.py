"""Pulse, loop-gain and noise measurements"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked of it."""


def guarded(action, *arguments):
    """Exit status of a measurement run from the command line: 1, with the reason, when it can't give its figures."""
    try:
        action(*arguments)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def bench_main(module, benches, arguments):
    """Exit status of python -m module BENCH, which measures the run folder that SIGNOFF_DIR names."""
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"usage: python -m {module} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    return guarded(benches[arguments[0]], Path(os.environ.get("SIGNOFF_DIR", ".")))


# Read ngspice tables

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None


def read_rows(path):
    """Rows of a CSV file with a header line, as dictionaries."""
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None


def read_table(path, complex_values=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} has ragged or non-finite rows")
    table = {names[0]: rows[:, 0]}
    if not complex_values:
        table.update({name: rows[:, column] for column, name in enumerate(names) if column})
        return table
    if (len(names) - 1) % 2 or any(names[column] != names[column + 1] for column in range(1, len(names), 2)):
        raise MeasureError(f"{path} does not hold complex pairs")
    for column in range(1, len(names), 2):
        table[names[column]] = rows[:, column] + 1j * rows[:, column + 1]
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; the table has {', '.join(table)}")
    return table[name]


# Level crossings

def crossings(time, value, level):
    """Times where value crosses level, with +1 for a rising and -1 for a falling crossing."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - value[index]) / (value[index + 1] - value[index])
        found.append((time[index] + share * (time[index + 1] - time[index]), 1 if above[index + 1] else -1))
    return found


def pulses(time, value, level, start=-math.inf, stop=math.inf):
    """(rise, fall) pairs of the pulses above level that rise inside [start, stop]."""
    edges = crossings(time, value, level)
    found = []
    for number, (moment, sense) in enumerate(edges):
        if sense > 0 and start <= moment <= stop:
            fall = next((later for later, way in edges[number + 1:] if way < 0), None)
            if fall is None:
                raise MeasureError(f"the pulse that rises at {moment:.4g} s never falls")
            found.append((moment, fall))
    return found


def baseline(time, value, start, stop):
    """Mean of value over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def peak(time, value, rest, start, stop):
    """Height above rest and time of the highest point in [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if not len(inside):
        raise MeasureError(f"no point between {start:.4g} and {stop:.4g} s")
    highest = inside[np.argmax(value[inside])]
    return float(value[highest] - rest), float(time[highest])


def fwhm(time, value, rest, start, stop):
    """Full width at half maximum of the positive pulse in [start, stop] above rest."""
    height, when = peak(time, value, rest, start, stop)
    if height <= 0:
        raise MeasureError("the pulse does not rise above its baseline")
    edges = crossings(time, value, rest + height / 2)
    rises = [moment for moment, sense in edges if sense > 0 and start <= moment <= when]
    falls = [moment for moment, sense in edges if sense < 0 and when <= moment]
    if not rises or not falls:
        raise MeasureError("the pulse has no half-height edge on one side")
    return falls[0] - rises[-1]


# Loop gain

def phase_margin(frequency, gain):
    """Least phase margin in degrees over the unity crossings of a loop gain T, positive at low frequency."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency sweep is too short or not increasing")
    if gain[0].real <= 0 or abs(gain[0]) <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}: not a negative-feedback loop above unity")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for index in np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not margins:
        raise MeasureError("the loop gain never falls through unity in the sweep")
    if not all(-180 < margin <= 180 for margin in margins):
        raise MeasureError("the phase at a unity crossing lies beyond half a turn from -180 degrees: an unwrapping fault")
    return float(min(margins))


def middlebrook(driver_voltage, load_voltage, probe_current):
    """Loop gain from a voltage injection (driver and load side voltages) and a unit current injection (probe current)."""
    voltage_ratio = -np.asarray(driver_voltage) / np.asarray(load_voltage)
    current = np.asarray(probe_current)
    current_ratio = -(1 + current) / current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# Worst case

def worst(values, largest=True):
    """The worst of named figures: (name, value), the largest or the smallest."""
    if not values:
        raise MeasureError("no figures to pick from")
    if any(not math.isfinite(value) for value in values.values()):
        raise MeasureError("a figure is not a number")
    pick = max if largest else min
    name = pick(values, key=values.get)
    return name, values[name]
