"""Tests of the ingtot measurements"""

import math
import re

import numpy as np
import pytest

from meas import post
from meas.waveform import (MeasureError, baseline, column, crossings, fwhm, middlebrook, peak, phase_margin,
                           pulses, read_table, worst)


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


# Crossings and pulses

def test_crossings_interpolate_and_tell_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = crossings(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.25)
    assert found[0] == pytest.approx((0.25, 1))
    assert found[1] == pytest.approx((2.75, -1))


def test_pulses_measure_width_and_skip_a_leading_fall():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 5), 1.0, 0.0) + np.where(time < 1, 1.0, 0.0)
    found = pulses(time, value, 0.5)
    assert len(found) == 1
    rise, fall = found[0]
    assert fall - rise == pytest.approx(3.0, abs=0.02)


def test_pulse_that_never_falls_fails():
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError):
        pulses(time, np.where(time > 5, 1.0, 0.0), 0.5)


# Pulse shape

def test_fwhm_of_a_gaussian_on_a_baseline():
    time = np.linspace(0, 200e-9, 20001)
    sigma = 5e-9
    value = 0.7 + 0.12 * np.exp(-0.5 * ((time - 100e-9) / sigma) ** 2)
    rest = baseline(time, value, 0, 40e-9)
    assert rest == pytest.approx(0.7, abs=1e-6)
    assert peak(time, value, rest, 50e-9, 200e-9)[0] == pytest.approx(0.12, rel=1e-3)
    assert fwhm(time, value, rest, 50e-9, 200e-9) == pytest.approx(2 * math.sqrt(2 * math.log(2)) * sigma, rel=1e-3)


def test_fwhm_of_a_negative_pulse_fails():
    time = np.linspace(0, 200e-9, 2001)
    value = 0.7 - 0.12 * np.exp(-0.5 * ((time - 100e-9) / 5e-9) ** 2)
    with pytest.raises(MeasureError):
        fwhm(time, value, 0.7, 50e-9, 200e-9)


def test_baseline_with_no_points_fails():
    with pytest.raises(MeasureError):
        baseline(np.array([0.0, 1.0]), np.array([0.0, 0.0]), 5, 6)


# Loop gain

def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def test_phase_margin_of_one_and_two_poles():
    frequency = np.logspace(3, 11, 4001)
    assert phase_margin(frequency, single_pole(frequency, 1000, 1e5)) == pytest.approx(90.06, abs=0.05)

    # Unity crossing of 1000 / ((1 + j f/1e5)(1 + j f/1e8)) in closed form: (1 + u/1e10)(1 + u/1e16) = 1e6, u = f^2
    a, b, c = 1e-26, 1e-10 + 1e-16, 1 - 1e6
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 1e8))
    two = single_pole(frequency, 1000, 1e5) / (1 + 1j * frequency / 1e8)
    assert phase_margin(frequency, two) == pytest.approx(expected, abs=0.05)


def crossing_twice(rising_phase):
    # Gain falls through unity, rises above it and falls again; the phase moves linearly either way.
    frequency = np.logspace(3, 9, 6001)
    decade = np.log10(frequency) - 3
    magnitude = 10 ** (3 - decade + 3 * np.exp(-((decade - 4) / 0.3) ** 2))
    phase = (-20 - 140 * np.exp(-((decade - 3) / 0.6) ** 2)) if rising_phase else (-20 - 25 * decade)
    gain = magnitude * np.exp(1j * np.radians(phase))
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    assert len(falls) == 2
    return frequency, gain, min(180 + phase[falls])


def test_phase_margin_takes_the_least_crossing_in_both_orders():
    for rising in (False, True):
        frequency, gain, expected = crossing_twice(rising)
        assert phase_margin(frequency, gain) == pytest.approx(expected, abs=0.1)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -single_pole(frequency, 1000, 1e5))
    with pytest.raises(MeasureError):
        phase_margin(frequency, single_pole(frequency, 1000, 1e12))
    with pytest.raises(MeasureError):
        phase_margin(frequency[::-1], single_pole(frequency, 1000, 1e5))


def test_phase_margin_refuses_a_phase_beyond_half_a_turn():
    # The phase rises through +180 degrees before the unity crossing, so the margin would read above 180.
    frequency = np.logspace(3, 9, 601)
    phase = np.radians(np.linspace(20, 300, 601))
    gain = 1e3 * (frequency / 1e3) ** -0.6 * np.exp(1j * phase)
    with pytest.raises(MeasureError):
        phase_margin(frequency, gain)


def test_middlebrook_recovers_a_loaded_transconductor():
    # A transconductor gm drives Zd and is loaded by Zl across the probe: T = gm Zd Zl / (Zd + Zl).
    frequency = np.logspace(6, 10, 41)
    s = 2j * np.pi * frequency
    gm, driver, load = 10e-3, 1 / (1 / 10e3 + s * 1e-12), 1 / (1 / 5e3 + s * 0.5e-12)
    load_v = 1 / (1 + driver / load + gm * driver)
    driver_v = load_v - 1
    probe_i = -(1 / (1 / load + 1 / driver + gm)) / load
    expected = gm * driver * load / (driver + load)
    assert np.allclose(middlebrook(driver_v, load_v, probe_i), expected, rtol=1e-9)


# Worst case

def test_worst_in_both_orders():
    assert worst({"tt": 10.0, "ss": 12.0}) == ("ss", 12.0)
    assert worst({"ss": 12.0, "tt": 10.0}) == ("ss", 12.0)
    assert worst({"tt": 10.0, "ss": 12.0}, largest=False) == ("tt", 10.0)
    assert worst({"ss": 12.0, "tt": 10.0}, largest=False) == ("tt", 10.0)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"tt": math.nan, "ss": 1.0})


# Tables

def test_read_table_real_and_complex(tmp_path):
    real = read_table(write_table(tmp_path / "a.txt", ["time", "v(out)"], [[0, 1], [1, 2], [2, 3]]))
    assert list(column(real, "v(out)")) == [1, 2, 3]
    pairs = read_table(write_table(tmp_path / "b.txt", ["frequency", "x", "x"], [[1, 1, 2], [2, 3, -4]]), complex_values=True)
    assert column(pairs, "x")[1] == 3 - 4j


def test_read_table_fails_on_garbled_or_missing_input(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 1\n1 nonsense\n2 3\n")
    with pytest.raises(MeasureError):
        read_table(garbled)
    with pytest.raises(MeasureError):
        read_table(write_table(tmp_path / "c.txt", ["frequency", "x", "y"], [[1, 1, 2], [2, 3, 4]]), complex_values=True)
    with pytest.raises(MeasureError):
        column(read_table(write_table(tmp_path / "d.txt", ["time", "v(a)"], [[0, 1], [1, 2]])), "v(b)")


# Bench figures

def tot_table(path, rises_and_falls, end=1e-6):
    time = np.linspace(0, end, 20001)
    tot = np.zeros_like(time)
    for rise, fall in rises_and_falls:
        tot[(time > rise) & (time < fall)] = 1.8
    return write_table(path, ["time", "v(tot_out)", "v(tia_out)"], np.column_stack([time, tot, 0.7 + 0 * time]))


def test_readout_fires_once_and_stays_quiet(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    tot_table(tmp_path / "readout.txt", [(110e-9, 120e-9)])
    assert post.readout_ok(tmp_path) == 1
    tot_table(tmp_path / "readout.txt", [(110e-9, 120e-9), (610e-9, 615e-9)])
    assert post.readout_ok(tmp_path) == 0
    tot_table(tmp_path / "readout.txt", [])
    assert post.readout_ok(tmp_path) == 0


def test_readout_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    tot_table(tmp_path / "readout.txt", [(110e-9, 120e-9)])
    with pytest.raises(MeasureError):
        post.readout_ok(tmp_path)


def test_inject_error_in_both_orders(tmp_path, monkeypatch, printed):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    tot_table(tmp_path / "sensor.txt", [(110e-9, 210e-9)])
    tot_table(tmp_path / "injected.txt", [(110e-9, 230e-9)])
    post.inject(tmp_path)
    assert printed()["tot_error_pct"] == pytest.approx(20, abs=0.05)
    tot_table(tmp_path / "sensor.txt", [(110e-9, 230e-9)])
    tot_table(tmp_path / "injected.txt", [(110e-9, 210e-9)])
    post.inject(tmp_path)
    assert printed()["tot_error_pct"] == pytest.approx(100 / 6, abs=0.05)


def test_pulse_figures(tmp_path, printed):
    time = np.linspace(0, 400e-9, 8001)
    output = 0.7 + 0.15 * np.exp(-0.5 * ((time - 150e-9) / 4e-9) ** 2) - 0.015 * np.exp(-0.5 * ((time - 200e-9) / 10e-9) ** 2)
    write_table(tmp_path / "pulse.txt", ["time", "v(tia_out)"], np.column_stack([time, output]))
    post.pulse(tmp_path)
    found = printed()
    assert found["amplitude_mv"] == pytest.approx(150, abs=0.5)
    assert found["fwhm_ns"] == pytest.approx(9.42, abs=0.05)
    assert found["undershoot_pct"] == pytest.approx(10, abs=0.5)


def kickback_tables(folder, kicks, fired=True, idle_fired=False):
    """Idle and firing runs of one pulse; kicks are (volts, time) of narrow moves added to the firing run."""
    def pulse(time):
        return 0.68 + 0.15 * np.exp(-0.5 * ((time - 150e-9) / 4e-9) ** 2)

    def tot(time, on):
        return np.where(on & (time > 140e-9) & (time < 160e-9), 1.8, 0.0)

    idle_time = np.linspace(0, 400e-9, 8001)
    write_table(folder / "idle.txt", ["time", "v(tia_out)", "v(tot_out)"],
                np.column_stack([idle_time, pulse(idle_time), tot(idle_time, idle_fired)]))
    firing_time = np.linspace(0, 400e-9, 6007)
    moved = pulse(firing_time) + sum(size * np.exp(-0.5 * ((firing_time - when) / 1e-9) ** 2) for size, when in kicks)
    write_table(folder / "firing.txt", ["time", "v(tia_out)", "v(tot_out)"],
                np.column_stack([firing_time, moved, tot(firing_time, fired)]))


def printed_figure(printed, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", printed)
    assert len(found) == 1, printed
    return float(found[0])


def test_kickback_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    kickback_tables(tmp_path, [(-0.0075, 142e-9)])
    post.kickback(tmp_path)
    printed = capsys.readouterr().out
    assert printed_figure(printed, "amplitude_mv") == pytest.approx(150, rel=1e-3)
    assert printed_figure(printed, "kickback_pct") == pytest.approx(5.0, rel=2e-3)
    assert "largest difference -7.50 mV at 142.00 ns" in printed

    # A notch at the peak: the amplitude is the idle pulse's
    kickback_tables(tmp_path, [(-0.0075, 150e-9)])
    post.kickback(tmp_path)
    printed = capsys.readouterr().out
    assert printed_figure(printed, "amplitude_mv") == pytest.approx(150, rel=1e-3)
    assert printed_figure(printed, "kickback_pct") == pytest.approx(5.0, rel=2e-3)


def test_kickback_takes_the_larger_move_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for kicks, expected in (([(-0.009, 142e-9), (0.003, 158e-9)], 6.0), ([(0.009, 142e-9), (-0.003, 158e-9)], 6.0),
                            ([(-0.003, 142e-9), (0.009, 158e-9)], 6.0), ([(0.003, 142e-9), (-0.009, 158e-9)], 6.0)):
        kickback_tables(tmp_path, kicks)
        post.kickback(tmp_path)
        assert printed_figure(capsys.readouterr().out, "kickback_pct") == pytest.approx(expected, rel=2e-3), kicks


def test_kickback_needs_both_runs_and_a_firing_comparator(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    kickback_tables(tmp_path, [(-0.0075, 142e-9)], fired=False)
    with pytest.raises(MeasureError):
        post.kickback(tmp_path)
    kickback_tables(tmp_path, [(-0.0075, 142e-9)], idle_fired=True)
    with pytest.raises(MeasureError):
        post.kickback(tmp_path)
    kickback_tables(tmp_path, [(-0.0075, 142e-9)])
    (tmp_path / "firing.txt").write_text("time v(tia_out) v(tot_out)\n0 0.68 0\n1e-9 garbled 0\n2e-9 0.68 0\n")
    with pytest.raises(MeasureError):
        post.kickback(tmp_path)
    (tmp_path / "firing.txt").unlink()
    with pytest.raises(MeasureError):
        post.kickback(tmp_path)


def test_kickback_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    kickback_tables(tmp_path, [(-0.0075, 142e-9)])
    with pytest.raises(MeasureError):
        post.kickback(tmp_path)


def test_loop_bench_needs_both_sensors(tmp_path):
    frequency = np.logspace(3, 9, 61)
    gain = single_pole(frequency, 1000, 1e5)
    load_v = np.ones_like(gain)
    driver_v, probe_i = -gain, -1e-9 * np.ones_like(gain)
    rows = np.column_stack([frequency, *[part for value in (driver_v, load_v, probe_i) for part in (value.real, value.imag)]])
    write_table(tmp_path / "loop_100p.txt", ["frequency", "driver_v", "driver_v", "load_v", "load_v", "probe_i", "probe_i"], rows)
    assert post.loop(tmp_path)["100p"] == pytest.approx(90.06, abs=0.1)
    with pytest.raises(MeasureError):
        post.booster_loop(tmp_path)


def test_vcm_loop_prints_one_margin_and_refuses_a_second_probe(tmp_path, printed):
    frequency = np.logspace(1, 10, 361)
    gain = single_pole(frequency, 200, 1e5) / (1 + 1j * frequency / 4e7)
    load_v = np.ones_like(gain)
    driver_v, probe_i = -gain, -1e-9 * np.ones_like(gain)
    rows = np.column_stack([frequency, *[part for value in (driver_v, load_v, probe_i) for part in (value.real, value.imag)]])
    names = ["frequency", "driver_v", "driver_v", "load_v", "load_v", "probe_i", "probe_i"]
    write_table(tmp_path / "loop_100p.txt", names, rows)
    post.BENCHES["vcm_loop"](tmp_path)
    assert printed()["pm_deg"] == pytest.approx(65.8, abs=0.1)
    write_table(tmp_path / "loop_68p.txt", names, rows)
    with pytest.raises(MeasureError):
        post.BENCHES["vcm_loop"](tmp_path)


def test_sum_loop_prints_the_worst_margin_and_refuses_no_probe(tmp_path, printed):
    frequency = np.logspace(1, 10, 361)
    names = ["frequency", "driver_v", "driver_v", "load_v", "load_v", "probe_i", "probe_i"]
    for name, pole in (("servo_259u", 4e7), ("tia_12u", 1e6)):
        gain = single_pole(frequency, 200, 1e5) / (1 + 1j * frequency / pole)
        driver_v, load_v, probe_i = -gain, np.ones_like(gain), -1e-9 * np.ones_like(gain)
        rows = np.column_stack([frequency, *[part for value in (driver_v, load_v, probe_i) for part in (value.real, value.imag)]])
        write_table(tmp_path / f"loop_{name}.txt", names, rows)
    post.BENCHES["sum_loop"](tmp_path)
    figures = printed()
    assert figures["pm_servo_259u_deg"] == pytest.approx(65.8, abs=0.1)
    assert figures["pm_tia_12u_deg"] < figures["pm_servo_259u_deg"]
    assert figures["pm_deg"] == figures["pm_tia_12u_deg"]
    with pytest.raises(MeasureError):
        post.BENCHES["sum_loop"](tmp_path / "empty")


def startup_tables(folder, anode, reference, release_current=-1.2e-3):
    time = np.linspace(0, 1e-3, 101)
    for case in ("fast_ramp", "slow_ramp", "release"):
        current = release_current if case == "release" else -1.2e-3
        write_table(folder / f"startup_{case}.txt", ["time", "v(in)", "v(vref)", "i(vsupply)"],
                    np.column_stack([time, anode + 0 * time, reference + 0 * time, current + 0 * time]))


def test_startup_fails_a_dead_reference(tmp_path, printed):
    startup_tables(tmp_path, 1.1, 1.1, release_current=-1e-6)
    post.startup(tmp_path)
    found = printed()
    assert (found["ok_fast_ramp"], found["ok_release"], found["ok"]) == (1, 0, 0)


def test_startup_takes_the_anode_against_the_measured_reference(tmp_path, printed):
    for anode, reference, expected in ((1.13, 1.1, 0), (1.1, 1.13, 0), (1.2, 1.2, 1), (1.105, 1.1, 1)):
        startup_tables(tmp_path, anode, reference)
        post.startup(tmp_path)
        found = printed()
        assert found["ok"] == expected, (anode, reference)
    errors = [float(value) for value in re.findall(r"anode error (\S+) mV", found["text"])]
    assert errors and errors == pytest.approx([5.0] * len(errors), abs=0.05)


def test_startup_without_the_reference_column_fails(tmp_path):
    startup_tables(tmp_path, 1.1, 1.1)
    time = np.linspace(0, 1e-3, 101)
    write_table(tmp_path / "startup_slow_ramp.txt", ["time", "v(in)", "i(vsupply)"],
                np.column_stack([time, 1.1 + 0 * time, -1.2e-3 + 0 * time]))
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_noise_lists_devices_not_their_parts(tmp_path, printed):
    (tmp_path / "contributors.txt").write_text(
        "onoise_total = 3e-3\nonoise_total_m.x1.m0 = 2e-3\nonoise_total_m.x1.m0_id = 1.9e-3\n"
        "onoise_total_r.x1.r2 = 5e-4\nonoise_total_r.x1.r2_thermal = 5e-4\n"
        "onoise_total.m.x2.mb = 2.5e-3\nonoise_total.m.x2.mb.id = 2.4e-3\n")
    post.noise(tmp_path)
    found = printed()
    text = found["text"]
    assert "largest: m.x2.mb\n" in text and ".id" not in text and "_thermal" not in text and "m0_id" not in text
    assert found["m.x1.m0"] == pytest.approx(2e-3, rel=1e-3)


def test_noise_without_contributors_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.noise(tmp_path)
    (tmp_path / "contributors.txt").write_text("onoise_total = 3e-3\n")
    with pytest.raises(MeasureError):
        post.noise(tmp_path)
