"""Tests of the characterisation measurements and their record"""

import math

import numpy as np
import pytest

from meas import characterise
from meas.characterise import (edges, first_crossing, impedance_at, printed, printed_values, settle, slope_at,
                               undershoot)
from meas.waveform import MeasureError


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# Settling

def test_settle_of_a_decay_both_ways():
    time = np.linspace(0, 100e-6, 100001)
    for sign in (1, -1):
        value = 0.7 + sign * 0.1 * np.exp(-time / 5e-6)
        taken, final = settle(time, value, 0, 100e-6, 1e-3)
        assert final == pytest.approx(0.7, abs=1e-6)
        assert taken == pytest.approx(5e-6 * math.log(100), rel=1e-3)


def test_settle_counts_from_the_event():
    time = np.linspace(0, 100e-6, 100001)
    value = np.where(time < 50e-6, 0.7, 0.75 - 0.05 * np.exp(-(time - 50e-6) / 2e-6))
    taken, final = settle(time, value, 50e-6, 100e-6, 1e-3)
    assert final == pytest.approx(0.75, abs=1e-6)
    assert taken == pytest.approx(2e-6 * math.log(50), rel=1e-3)


def test_settle_of_a_drift_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        settle(time, 0.7 + 1e3 * time, 0, 100e-6, 1e-3)


# Edges and slopes

def trapezoid(time, start, rise, width, fall, high):
    return np.interp(time, [0, start, start + rise, start + rise + width, start + rise + width + fall, 1],
                     [0, 0, high, high, 0, 0])


def test_edges_tell_rise_from_fall():
    time = np.linspace(0, 50e-9, 50001)
    value = trapezoid(time, 10e-9, 100e-12, 10e-9, 300e-12, 1.8)
    rise, fall = edges(time, value, 0, 1.8, 0)
    assert rise == pytest.approx(80e-12, rel=1e-2)
    assert fall == pytest.approx(240e-12, rel=1e-2)


def test_first_crossing_after_start_and_missing_edge():
    time = np.linspace(0, 50e-9, 50001)
    value = trapezoid(time, 10e-9, 1e-9, 10e-9, 1e-9, 1.0)
    assert first_crossing(time, value, 0.5, 0) == pytest.approx(10.5e-9, rel=1e-3)
    assert first_crossing(time, value, 0.5, 0, -1) == pytest.approx(21.5e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        first_crossing(time, value, 0.5, 15e-9)


def test_slope_of_a_line():
    time = np.linspace(0, 10e-9, 1001)
    assert slope_at(time, 0.6 + 2e7 * time, 0.7, 0) == pytest.approx(2e7, rel=1e-6)


def test_undershoot_is_a_fraction_of_the_height():
    time = np.linspace(0, 400e-9, 40001)
    value = 0.68 + 0.2 * np.exp(-0.5 * ((time - 120e-9) / 5e-9) ** 2) - 0.02 * np.exp(-0.5 * ((time - 200e-9) / 30e-9) ** 2)
    assert undershoot(time, value, 0.68, 100e-9) == pytest.approx(0.1, rel=1e-2)
    with pytest.raises(MeasureError):
        undershoot(time, 0.68 - 0.2 * np.exp(-0.5 * ((time - 120e-9) / 5e-9) ** 2), 0.68, 100e-9)


# Impedance

def test_impedance_of_a_resistor_and_an_inductor():
    frequency = np.logspace(4, 9, 101)
    impedance = 20 + 2j * np.pi * frequency * 1e-6
    magnitude, phase = impedance_at(frequency, impedance, 1e6)
    assert magnitude == pytest.approx(abs(20 + 2j * np.pi * 1e6 * 1e-6), rel=1e-3)
    assert phase == pytest.approx(math.degrees(math.atan2(2 * math.pi, 20)), abs=0.1)
    with pytest.raises(MeasureError):
        impedance_at(frequency, impedance, 2e9)


# Printed scalars

def test_printed_values_and_garbled_or_missing(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total = 1.000000e-02\n")
    assert printed(path, "onoise_total") == pytest.approx(0.01)
    with pytest.raises(MeasureError):
        printed(path, "threshold")
    path.write_text("onoise_total = nan-ish\n")
    with pytest.raises(MeasureError):
        printed_values(path)
    with pytest.raises(MeasureError):
        printed(tmp_path / "absent.txt", "onoise_total")


# Benches on written tables

def test_zin_phase_prints_each_decade(tmp_path, capsys):
    frequency = np.logspace(4, 9, 101)
    impedance = 20 + 2j * np.pi * frequency * 1e-9
    rows = [[f, z.real, z.imag] for f, z in zip(frequency, impedance)]
    write_table(tmp_path / "zin_phase.txt", ["frequency", "zmacro", "zmacro"], rows)
    characterise.zin_phase(tmp_path)
    out = capsys.readouterr().out
    assert "zin_10k_ohm = 20" in out
    assert "zin_1g_ohm = 20.96" in out
    assert "zin_1g_deg = 17.4" in out


def test_readout_range_shift_and_missing_case(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 800e-9, 8001)
    tot = trapezoid(time, 110e-9, 0.1e-9, 12e-9, 0.1e-9, 1.8)
    for number, base in enumerate((0.68, 0.68, 0.68, 0.78, 0.88), start=1):
        rows = np.column_stack([time, tot, np.full_like(time, base), np.full_like(time, 1.1005), np.full_like(time, 1.1)])
        write_table(tmp_path / f"readout_{number}.txt", ["time", "v(tot_out)", "v(tia_out)", "v(in)", "v(vref)"], rows)
    characterise.readout_range(tmp_path)
    out = capsys.readouterr().out
    assert "function_dark50 = 1" in out
    assert "anode_error_vref1v0_mv = 0.5" in out
    assert "baseline_shift_50ua_mv_per_ua = 2" in out
    assert "baseline_shift_100ua_mv_per_ua = 2" in out
    (tmp_path / "readout_4.txt").unlink()
    with pytest.raises(MeasureError):
        characterise.readout_range(tmp_path)


def test_tot_threshold_with_a_garbled_table_fails(tmp_path):
    for multiple in characterise.MULTIPLES:
        (tmp_path / f"threshold_{multiple}.txt").write_text("time v(tot_out)\n0 0\n1 x\n2 0\n")
    with pytest.raises(MeasureError):
        characterise.tot_threshold(tmp_path)


# Record

DRAWN = "".join(f"* {leaf}, extracted by Magic\n" for leaf in ("fe_core", "pz_filter", "tia", "discriminator",
                                                                  "bias_gen", "test_inject"))


def write_run(folder, bench, corners, values, netlist=DRAWN):
    lines = [f"{bench} {corner}: " + ", ".join(f"{name}={value}" for name, value in values.items()) for corner in corners]
    (folder / f"{bench}.log").write_text("\n".join(lines) + "\n")
    for corner in corners:
        path = folder / bench / "spec" / bench / corner
        path.mkdir(parents=True)
        (path / "cells.spice").write_text(netlist)


def test_record_table_of_a_bench(tmp_path):
    write_run(tmp_path, "psrr", characterise.CORNERS, {"psrr_1k_db": 30, "psrr_100k_db": 29, "psrr_10meg_db": -9})
    _, table = characterise.bench_table(tmp_path, "psrr")
    assert any(line.startswith("psrr_10meg_db") and line.split()[1:] == ["-9"] * 5 for line in table)


def test_record_refuses_a_missing_figure_or_corner(tmp_path):
    write_run(tmp_path, "psrr", characterise.CORNERS, {"psrr_1k_db": 30, "psrr_100k_db": 29})
    with pytest.raises(MeasureError):
        characterise.bench_table(tmp_path, "psrr")
    other = tmp_path / "other"
    other.mkdir()
    write_run(other, "psrr", characterise.CORNERS[:4], {"psrr_1k_db": 30, "psrr_100k_db": 29, "psrr_10meg_db": -9})
    with pytest.raises(MeasureError):
        characterise.bench_table(other, "psrr")


def test_record_refuses_a_schematic_leaf(tmp_path):
    write_run(tmp_path, "psrr", characterise.CORNERS, {"psrr_1k_db": 30, "psrr_100k_db": 29, "psrr_10meg_db": -9},
              netlist=DRAWN.replace("* tia, extracted by Magic", "* tia"))
    with pytest.raises(MeasureError):
        characterise.bench_table(tmp_path, "psrr")


def test_record_refuses_a_failed_run(tmp_path):
    write_run(tmp_path, "psrr", characterise.CORNERS, {"psrr_1k_db": 30, "psrr_100k_db": 29, "psrr_10meg_db": -9})
    log = tmp_path / "psrr.log"
    log.write_text(log.read_text().replace("psrr ss_hot: psrr_1k_db=30", "psrr ss_hot: the post of bench psrr exited with 1"))
    with pytest.raises(MeasureError):
        characterise.bench_table(tmp_path, "psrr")


def test_zin_data_round_trip_and_garbled(tmp_path):
    run = tmp_path / "run"
    for corner in characterise.CORNERS:
        path = run / "zin_phase" / "spec" / "zin_phase" / corner
        path.mkdir(parents=True)
        frequency = np.logspace(4, 9, 101)
        impedance = 20 + 2j * np.pi * frequency * 1e-9
        write_table(path / "zin_phase.txt", ["frequency", "zmacro", "zmacro"],
                    [[f, z.real, z.imag] for f, z in zip(frequency, impedance)])
    record = tmp_path / "record.rst"
    record.write_text("Input impedance data\n--------------------\n\n" + "\n".join(characterise.zin_data(run)) + "\n")
    found = characterise.read_zin_data(record)
    frequency, magnitude, phase = found["ff_hot"]
    assert frequency[-1] == pytest.approx(1e9)
    assert magnitude[-1] == pytest.approx(20.96, rel=1e-3)
    assert phase[-1] == pytest.approx(17.44, rel=1e-2)
    record.write_text(record.read_text().replace("20.96", "20.9x"))
    with pytest.raises(MeasureError):
        characterise.read_zin_data(record)


def test_record_refuses_a_repeated_figure(tmp_path):
    write_run(tmp_path, "psrr", characterise.CORNERS, {"psrr_1k_db": "30..31", "psrr_100k_db": 29, "psrr_10meg_db": -9})
    with pytest.raises(MeasureError):
        characterise.bench_table(tmp_path, "psrr")


def test_record_keeps_only_its_figures(tmp_path):
    write_run(tmp_path, "psrr", characterise.CORNERS,
              {"base": "0.68..0.9", "psrr_1k_db": 30, "psrr_100k_db": 29, "psrr_10meg_db": -9})
    _, table = characterise.bench_table(tmp_path, "psrr")
    assert not any(line.startswith("base") for line in table)


def test_record_write_needs_the_run_tree(tmp_path):
    write_run(tmp_path, "psrr", characterise.CORNERS, {"psrr_1k_db": 30, "psrr_100k_db": 29, "psrr_10meg_db": -9})
    output = tmp_path / "record.rst"
    arguments = ["write", "sweeps/characterise.toml", str(tmp_path), str(output), "psrr"]
    with pytest.raises(MeasureError):
        characterise.record(arguments)
    (tmp_path / "tree.txt").write_text("abc1234\n")
    characterise.record(arguments)
    assert "on tree\nabc1234." in output.read_text()
