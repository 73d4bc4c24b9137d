"""Tests of the model bench's fits and figures"""

import math
import subprocess

import numpy as np
import pytest

from meas import model, post, replay
from meas.waveform import MeasureError

FREQUENCY = np.logspace(3, 9, 121)
S = 2j * math.pi * FREQUENCY


# Front end

def test_input_fit_recovers_its_three_values():
    impedance = 18 * S * 45e-9 / (1 + S * 45e-9) + S * 12e-9
    zin, tau_h, lin = model.fit_input(FREQUENCY, impedance)
    assert zin == pytest.approx(18, rel=0.01)
    assert tau_h == pytest.approx(45e-9, rel=0.01)
    assert lin == pytest.approx(12e-9, rel=0.01)


def test_input_fit_without_points_in_its_band_fails():
    with pytest.raises(MeasureError):
        model.fit_input(FREQUENCY[:40], np.full(40, 18 + 0j))


def test_pole_pair_fit_recovers_gain_tau_and_q():
    response = 0.49 / (1 + S * 0.5e-9 / 0.6 + (S * 0.5e-9) ** 2)
    gain, tau, q = model.fit_pole_pair(FREQUENCY, response, 1e6, 300e6)
    assert gain == pytest.approx(0.49, rel=0.01)
    assert tau == pytest.approx(0.5e-9, rel=0.02)
    assert q == pytest.approx(0.6, rel=0.02)


def test_one_pole_fit_tells_a_pole_from_its_double():
    gain, (tau,) = model.fit_poles(FREQUENCY, 65 / (1 + S * 10e-9), 1, 1e3, 300e6)
    assert gain == pytest.approx(65, rel=0.01)
    assert tau == pytest.approx(10e-9, rel=0.01)


def test_copy_fit_recovers_its_curve():
    voltage = np.arange(0, 0.81, 0.01)
    rest = 0.69
    k_loaded, r_n = 0.47, 4.6e3
    k_m = k_loaded * (1 + (0.04 * 205e-6 + 4e-6) * r_n)
    curves = {anode: model.copy_current(voltage, anode, k_m, 205e-6, 0.1, 0.45, 0.04, 4e-6, 2.5, -3e-6, rest)
              for anode in model.COPY_ANODES}
    fitted, (residual, _, _) = model.fit_copy(voltage, curves, k_loaded, r_n, rest)
    assert fitted["k_m"] == pytest.approx(k_m, rel=0.01)
    assert fitted["i_sub"] == pytest.approx(205e-6, rel=0.01)
    assert fitted["v_copy"] == pytest.approx(0.1, rel=0.02)
    assert fitted["e_copy"] == pytest.approx(0.45, rel=0.02)
    assert fitted["lambda_copy"] == pytest.approx(0.04, rel=0.05)
    assert fitted["g_copy"] == pytest.approx(4e-6, rel=0.1)
    assert fitted["p_copy"] == pytest.approx(2.5, rel=0.05)
    assert fitted["i_rest"] == pytest.approx(-3e-6, rel=1e-3)
    assert residual < 0.1e-6


def square_law(voltage, anode, ratio, i_sub, overdrive, modulation, rest):
    """Pulled current of a square-law copy and subtraction source, both with channel-length modulation; overdrive
    (V) at rest with no anode current."""
    total = i_sub + ratio * anode
    beta = 2 * i_sub / overdrive ** 2 / (1 + modulation * rest)
    drive = np.sqrt(2 * total / (beta * (1 + modulation * rest)))
    voltage = np.asarray(voltage, float)
    triode = beta * (drive * voltage - voltage ** 2 / 2) * (1 + modulation * voltage)
    saturated = beta / 2 * drive ** 2 * (1 + modulation * voltage)
    return np.where(voltage < drive, triode, saturated) - i_sub * (1 - modulation * (voltage - rest))


def test_copy_fit_follows_a_square_law_within_its_bound():
    # A curve that the model's knee function does not make: the residual stays under 10 uA, 3 % of the 300 uA
    # that the copy carries at the largest anode current.
    voltage = np.arange(0, 0.81, 0.01)
    rest, r_n = 0.68, 4e3
    conductance = 0.05 * (160e-6 / (1 + 0.05 * rest) + 160e-6)
    curves = {anode: square_law(voltage, anode, 0.5, 160e-6, 0.15, 0.05, rest) for anode in model.COPY_ANODES}
    fitted, (residual, anode, where) = model.fit_copy(voltage, curves, 0.5 / (1 + conductance * r_n), r_n, rest)
    assert residual < 10e-6
    assert fitted["k_m"] == pytest.approx(0.5, rel=0.01)
    assert fitted["lambda_copy"] * fitted["i_sub"] + fitted["g_copy"] == pytest.approx(conductance, rel=0.1)
    assert anode in model.COPY_ANODES and model.COPY_FLOOR <= where <= 0.8


def test_copy_fit_residual_names_the_worst_curve_in_both_orders():
    voltage = np.arange(0, 0.81, 0.01)
    base = {anode: model.copy_current(voltage, anode, 0.5, 200e-6, 0.1, 0.5, 0, 10e-6, 2.5, 0, 0.69) for anode in (0, 300e-6, 600e-6)}
    for bent in (300e-6, 600e-6):
        curves = {anode: curve + (5e-6 * (voltage > 0.4) if anode == bent else 0) for anode, curve in base.items()}
        _, (residual, anode, _) = model.fit_copy(voltage, curves, 0.5 / (1 + 10e-6 * 4e3), 4e3, 0.69)
        assert anode == bent
        assert 1e-6 < residual < 5e-6


def test_copy_fit_refuses_a_sweep_that_misses_zero_or_a_signal_curve():
    voltage = np.arange(0, 0.81, 0.01)
    rest_curve = model.copy_current(voltage, 0, 0.5, 200e-6, 0.1, 0.5, 0, 0, 2.5, 0, 0.69)
    with pytest.raises(MeasureError):
        model.fit_copy(voltage[5:], {0: rest_curve[5:], 300e-6: rest_curve[5:], 600e-6: rest_curve[5:]}, 0.5, 4e3, 0.69)
    with pytest.raises(MeasureError):
        model.fit_copy(voltage, {0: rest_curve, 300e-6: rest_curve}, 0.5, 4e3, 0.69)
    with pytest.raises(MeasureError):
        model.fit_copy(voltage, {0: rest_curve, 300e-6: rest_curve, 600e-6: rest_curve[:-1]}, 0.5, 4e3, 0.69)


# Copy node charge

COPY = {"k_m": 0.5, "i_sub": 160e-6, "v_copy": 0.09, "e_copy": 0.4, "lambda_copy": 0.05, "g_copy": 6e-6, "p_copy": 2.8,
        "i_rest": -1.7e-6}


def test_node_capacitance_of_a_conductance_and_capacitor():
    admittance = 600e-6 + S * 0.3e-12
    assert model.node_capacitance(FREQUENCY, admittance) == pytest.approx(0.3e-12, rel=1e-6)


def test_node_capacitance_refuses_an_inductive_node_or_an_empty_band():
    with pytest.raises(MeasureError):
        model.node_capacitance(FREQUENCY, 1 / (S * 1e-6))
    with pytest.raises(MeasureError):
        model.node_capacitance(FREQUENCY[:20], 1e-3 + S * 1e-12)


def charge_runs(c_triode, c_node, w_charge, p_charge):
    levels = (*model.COPY_LEVELS, 0.68)
    runs = {}
    for anode in (0, 600e-6):
        share = np.array(levels) / (w_charge * model.knee(anode, COPY["k_m"], COPY["i_sub"], COPY["v_copy"], COPY["e_copy"]))
        runs[anode] = (levels, c_node + c_triode * model.shape_slope(share, p_charge))
    return runs


def test_charge_fit_recovers_its_four_values():
    c_triode, c_node, w_charge, p_charge, (residual, _, _) = model.fit_charge(charge_runs(320e-15, 130e-15, 1.7, 3.7), COPY)
    assert (c_triode, c_node, w_charge, p_charge) == pytest.approx((320e-15, 130e-15, 1.7, 3.7), rel=0.01)
    assert residual < 1e-15


def test_charge_fit_tells_the_capacitance_of_a_triode_from_its_double():
    single = model.fit_charge(charge_runs(150e-15, 130e-15, 1.7, 3.7), COPY)
    double = model.fit_charge(charge_runs(300e-15, 130e-15, 1.7, 3.7), COPY)
    assert double[0] == pytest.approx(2 * single[0], rel=0.01)


def test_charge_fit_residual_names_the_worst_run_in_both_orders():
    for bent in (0, 600e-6):
        runs = charge_runs(320e-15, 130e-15, 1.7, 3.7)
        levels, capacitances = runs[bent]
        runs[bent] = (levels, np.array(capacitances) + np.where(np.array(levels) == 0.25, 40e-15, 0))
        *_, (residual, anode, where) = model.fit_charge(runs, COPY)
        assert (anode, where) == (bent, 0.25)
        assert 10e-15 < residual < 40e-15


def test_charge_fit_refuses_levels_above_the_knee_or_a_ragged_run():
    runs = {0: ((0.4, 0.5, 0.6, 0.68), (135e-15, 133e-15, 132e-15, 131e-15)),
            600e-6: ((0.4, 0.5, 0.6, 0.68), (140e-15, 135e-15, 133e-15, 131e-15))}
    with pytest.raises(MeasureError):
        model.fit_charge(runs, COPY)
    with pytest.raises(MeasureError):
        model.fit_charge({0: ((0.05, 0.1, 0.2), (400e-15, 300e-15)), 600e-6: ((0.05, 0.1, 0.2), (4e-13, 3e-13, 2e-13))}, COPY)


def test_copy_tables_are_read_under_the_names_that_ngspice_writes():
    assert [model.spice_current(anode) for anode in (0, 100e-6, 450e-6, 600e-6)] == ["0", "0.0001", "0.00045", "0.0006"]


# Canceller and reference

def test_canceller_fit_recovers_k_and_the_zero():
    response = 0.083 * (1 + S * 59e-9) / (1 + S * 0.083 * 59e-9)
    k, tau1, tau2 = model.fit_canceller(FREQUENCY, response)
    assert k == pytest.approx(0.083, rel=0.01)
    assert tau1 == pytest.approx(59e-9, rel=0.01)
    assert tau2 == pytest.approx(0.083 * 59e-9, rel=0.01)


def test_canceller_node_from_its_pole():
    k, tau1, r_2 = 0.084, 44.6e-9, 4.3e3
    tau2 = k * tau1 + r_2 * (1 - k) * 30e-15
    assert model.canceller_node(k, tau1, tau2, r_2) == pytest.approx(30e-15, rel=1e-6)
    assert model.canceller_node(k, tau1, k * tau1 - r_2 * (1 - k) * 30e-15, r_2) == pytest.approx(-30e-15, rel=1e-6)


def test_clipped_passes_a_positive_value_and_reports_a_negative_one(capsys):
    assert model.clipped("the node", 3e-15, 1e15, "fF") == 3e-15
    assert capsys.readouterr().out == ""
    assert model.clipped("the node", -3e-15, 1e15, "fF") == 0
    assert "the node fitted as -3 fF, negative" in capsys.readouterr().out


def test_canceller_fit_refuses_an_inverted_share():
    with pytest.raises(MeasureError):
        model.fit_canceller(FREQUENCY, -0.083 * (1 + S * 59e-9) / (1 + S * 5e-9))


def test_reference_fit_recovers_its_impedance():
    impedance = 27 + 240 * S * 9e-9 / (1 + S * 9e-9)
    r_cm, r_hf, tau_cm = model.fit_reference(FREQUENCY, impedance)
    assert (r_cm, r_hf, tau_cm) == pytest.approx((27, 240, 9e-9), rel=0.01)


def test_reference_fit_refuses_a_negative_resistance():
    with pytest.raises(MeasureError):
        model.fit_reference(FREQUENCY, np.full(len(FREQUENCY), -27 + 0j))


# Transimpedance stage

def amplifier_runs(r_f=60e3, c_f=30e-15, c_x=150e-15, g_m=1.2e-3, tau_g=0.4e-9, g_o=2e-6, c_o=60e-15):
    """Node voltages of a transconductor with feedback, from a current drawn at its input and pushed into its output."""
    feedback = 1 / r_f + S * c_f
    transconductance = g_m / (1 + S * tau_g)
    runs = []
    for drawn, pushed in ((1, 0), (0, 1)):
        # Input: -drawn = s c_x vx + (vx - vo) feedback; output: -g_m vx + pushed = vo (g_o + s c_o) + (vo - vx) feedback
        matrix = np.array([[S * c_x + feedback, -feedback], [transconductance - feedback, g_o + S * c_o + feedback]])
        matrix = np.moveaxis(matrix, -1, 0)
        vx, vo = np.linalg.solve(matrix, np.stack([np.full(len(S), -drawn, complex), np.full(len(S), pushed, complex)], 1)[..., None])[..., 0].T
        runs.append((vo, vx, vx))
    return runs


def test_feedback_and_amplifier_fits_recover_the_stage():
    drawn, pushed = amplifier_runs()
    r_f, c_f, c_x = model.fit_feedback(FREQUENCY, [(drawn[0], drawn[1], 1), (pushed[0], pushed[1], 0)])
    assert (r_f, c_f, c_x) == pytest.approx((60e3, 30e-15, 150e-15), rel=0.01)
    g_m, tau_g, g_o, c_o = model.fit_amplifier(FREQUENCY, drawn, pushed, r_f, c_f)
    assert (g_m, tau_g, g_o, c_o) == pytest.approx((1.2e-3, 0.4e-9, 2e-6, 60e-15), rel=0.02)


def test_amplifier_fit_reports_and_clips_a_negative_output_conductance(capsys):
    drawn, pushed = amplifier_runs(g_o=-0.5e-6)
    g_m, _, g_o, c_o = model.fit_amplifier(FREQUENCY, drawn, pushed, 60e3, 30e-15)
    assert (g_m, g_o, c_o) == pytest.approx((1.2e-3, 0, 60e-15), rel=0.02)
    assert "output conductance fitted as -0.5" in capsys.readouterr().out


def test_amplifier_fit_refuses_a_negative_output_capacitance():
    drawn, pushed = amplifier_runs(c_o=-60e-15)
    with pytest.raises(MeasureError):
        model.fit_amplifier(FREQUENCY, drawn, pushed, 60e3, 30e-15)


def test_feedback_fit_refuses_a_negative_resistance():
    drawn, pushed = amplifier_runs()
    with pytest.raises(MeasureError):
        model.fit_feedback(FREQUENCY, [(drawn[0], drawn[1], -1), (pushed[0], pushed[1], 0)])


def test_bandwidth_of_one_pole():
    assert model.bandwidth(FREQUENCY, 1 / (1 + S / (2 * math.pi * 80e6))) == pytest.approx(80e6, rel=0.02)


def test_bandwidth_that_never_falls_fails():
    with pytest.raises(MeasureError):
        model.bandwidth(FREQUENCY, np.ones(len(FREQUENCY)))


# Threshold, discriminator and TOT

def pulse(time, start, height, rest=0.68):
    later = np.clip(time - start, 0, None)
    return rest + height * (later / 3e-9) * np.exp(1 - later / 3e-9)


def test_threshold_sits_at_half_the_amplitude():
    time = np.linspace(0, 300e-9, 6001)
    rest, amplitude, vth = model.threshold(time, pulse(time, 100e-9, 0.14))
    assert rest == pytest.approx(0.68, abs=1e-4)
    assert amplitude == pytest.approx(0.14, rel=0.01)
    assert vth == pytest.approx(0.75, abs=1e-3)


def test_threshold_of_a_falling_pulse_fails():
    time = np.linspace(0, 300e-9, 6001)
    with pytest.raises(MeasureError):
        model.threshold(time, pulse(time, 100e-9, -0.14))


def test_delays_tell_rise_from_fall():
    time = np.linspace(0, 200e-9, 4001)
    drive = np.where((time > 105e-9) & (time < 115e-9), 1.0, 0.0)
    logic = np.where((time > 106.5e-9) & (time < 117.5e-9), 1.8, 0.0)
    rise, fall = model.delays(time, drive, logic, 0.5, 0.9)
    assert rise == pytest.approx(1.5e-9, abs=0.1e-9)
    assert fall == pytest.approx(2.5e-9, abs=0.1e-9)


def test_delays_refuse_an_output_ahead_of_its_input():
    time = np.linspace(0, 200e-9, 4001)
    drive = np.where((time > 105e-9) & (time < 115e-9), 1.0, 0.0)
    logic = np.where((time > 104e-9) & (time < 116e-9), 1.8, 0.0)
    with pytest.raises(MeasureError):
        model.delays(time, drive, logic, 0.5, 0.9)


def test_kick_takes_the_extra_charge_over_the_swing():
    time = np.linspace(0, 200e-9, 4001)
    level = np.where((time > 105e-9) & (time < 115e-9), 1.0, 0.0)
    quiet = {"time": time, "v(tia_out)": level, "i(vdrive)": np.zeros(len(time))}
    # 18 fC drawn over 1 ns after the crossing, as a negative source current
    extra = np.where((time > 105.5e-9) & (time < 106.5e-9), 18e-6, 0.0)
    firing = {"time": time, "v(tia_out)": level, "i(vdrive)": -extra}
    assert model.kick(firing, quiet, 0.5, 1.8) == pytest.approx(10e-15, rel=0.02)
    # Charge given back comes out negative, for the bench to report
    assert model.kick({**firing, "i(vdrive)": extra}, quiet, 0.5, 1.8) == pytest.approx(-10e-15, rel=0.02)


def test_replay_holds_the_pulse():
    time = np.linspace(0, 300e-9, 3001)
    lines = model.replay(time, pulse(time, 100e-9, 0.14))
    assert lines[0].startswith("vdrive drive 0 pwl(")
    pairs = np.array(" ".join(line.lstrip("+") for line in lines[1:-1]).split(), float).reshape(-1, 2)
    assert pairs[-1, 0] == pytest.approx(200e-9)
    assert pairs[:, 1].max() == pytest.approx(0.82, abs=2e-3)


def test_single_tot_refuses_two_pulses(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time = np.linspace(0, 400e-9, 4001)
    logic = np.where(((time > 110e-9) & (time < 120e-9)) | ((time > 200e-9) & (time < 210e-9)), 1.8, 0.0)
    with pytest.raises(MeasureError):
        post.single_tot({"time": time, "v(tot_out)": logic})
    single = np.where((time > 110e-9) & (time < 122e-9), 1.8, 0.0)
    assert post.single_tot({"time": time, "v(tot_out)": single}) == pytest.approx(12e-9, abs=0.2e-9)


def test_tot_error_picks_the_worst_in_both_orders():
    transistors = {1: 12e-9, 50: 47e-9}
    assert model.tot_error(transistors, {1: 11e-9, 50: 48e-9}) == (1, pytest.approx(100 / 12))
    assert model.tot_error(transistors, {1: 12.2e-9, 50: 52e-9}) == (50, pytest.approx(500 / 47))


def test_tot_error_refuses_other_counts_or_a_dead_channel():
    with pytest.raises(MeasureError):
        model.tot_error({1: 12e-9, 50: 47e-9}, {1: 12e-9})
    with pytest.raises(MeasureError):
        model.tot_error({1: 0.0}, {1: 12e-9})


# Card and corner

def test_cards_name_every_parameter_of_each_module_and_refuse_a_missing_one():
    values = {name: 1.0 for names in model.SHOWN.values() for name in names}
    lines = model.card(values)
    assert [line.split()[:3] for line in lines] == [[".model", f"ingtot_{module}_card", f"ingtot_{module}"] for module in model.SHOWN]
    for line, names in zip(lines, model.SHOWN.values()):
        assert sorted(word.split("=")[0] for word in line.split()[3:]) == sorted(names)
    changed = model.card(values, pull=0, c_triode=2.0)
    assert "pull=0" in changed[1].split() and "c_triode=2" in changed[1].split()
    with pytest.raises(MeasureError):
        model.card(values, nokit=1)
    del values["tau1"]
    with pytest.raises(MeasureError):
        model.card(values)


def test_corner_needs_the_signoff_environment():
    with pytest.raises(MeasureError):
        model.Corner({"SIGNOFF_DIR": "/tmp"})
    with pytest.raises(MeasureError):
        model.Corner({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "high",
                      "SIGNOFF_CORNER": "tt"})


def test_main_refuses_an_unknown_bench():
    assert model.main([]) == 2
    assert model.main(["nokit"]) == 2


# Replays

def test_copy_table_source_interpolates_in_voltage_and_current(tmp_path):
    voltage = np.arange(0, 0.81, 0.01)
    # Curves linear in the anode current, which the hat weights interpolate exactly
    curves = {anode: 1e-3 * voltage ** 2 + 0.4 * anode * voltage + 2e-6 for anode in (0, 300e-6, 600e-6)}
    lines = model.copy_table_source(voltage, curves)
    deck = ["* table source", "vnode n 0 dc 0.305", "vcurrent cc 0 dc 0.45", "vground vss 0 0", *lines,
            ".control", "op", "print -i(vnode)", ".endc", ".end"]
    (tmp_path / "table.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "table.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = [line for line in result.stdout.splitlines() if line.strip().startswith("-i(vnode)")]
    assert printed, result.stdout
    expected = 1e-3 * 0.305 ** 2 + 0.4 * 450e-6 * 0.305 + 2e-6
    assert float(printed[0].split("=")[1]) == pytest.approx(expected, rel=2e-3)


def test_copy_table_source_needs_the_rest_curve():
    voltage = np.arange(0, 0.81, 0.01)
    with pytest.raises(MeasureError):
        model.copy_table_source(voltage, {300e-6: voltage, 600e-6: voltage})


def write_replay(path, skip=None, tot=None):
    rows = ["count,run,tot_ns"]
    for count in model.COUNTS:
        for number, run in enumerate(replay.RUNS):
            if (count, run) != skip:
                value = tot(count, run) if tot else 10 + count * (1 + 0.01 * number)
                rows.append(f"{count},{run},{value}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")
    return path


def test_replay_record_gives_each_run_and_its_worst_error(tmp_path):
    path = write_replay(tmp_path / "ff_cold" / "replay.csv",
                        tot=lambda count, run: 41.5 if count == 50 and run == "transistors" else
                        48.0 if count == 50 and run == "model" else 20.0)
    runs = replay.read_runs(path)
    assert runs["model"][50] == pytest.approx(48e-9)
    text = replay.document({"ff_cold": runs})
    assert text.splitlines()[0].startswith(".. Generated by make replay")
    row = next(line.split() for line in text.splitlines() if line.startswith("worst error"))
    # model, copy_current, copy_tables, copy_tables_no_charge: 6.5 / 41.5 at 50 for the model, 51.8 % elsewhere at 50
    assert row[3:6] == ["15.7", "at", "50"]
    assert float(row[6]) == pytest.approx(100 * (41.5 - 20) / 41.5, abs=0.1)


def test_replay_record_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        replay.read_runs(write_replay(tmp_path / "a" / "replay.csv", skip=(50, "copy_current")))
    path = write_replay(tmp_path / "b" / "replay.csv")
    path.write_text(path.read_text().replace("50,model,", "50,model,x"))
    with pytest.raises(MeasureError):
        replay.read_runs(path)
    with pytest.raises(MeasureError):
        replay.read_runs(tmp_path / "none.csv")
    assert replay.main(["out.rst"]) == 2
