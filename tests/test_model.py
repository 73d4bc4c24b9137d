"""Tests of the model bench's fits and figures"""

import math

import numpy as np
import pytest

from meas import model, post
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
    k_m = k_loaded * (1 + 12e-6 * r_n)
    curves = {anode: model.copy_current(voltage, anode, k_m, 205e-6, 0.1, 12e-6, 2.5, rest) - 3e-6
              for anode in (0, 300e-6)}
    k_fitted, i_sub, v_copy, g_copy, p_copy = model.fit_copy(voltage, curves, k_loaded, r_n, rest)
    assert k_fitted == pytest.approx(k_m, rel=0.01)
    assert i_sub == pytest.approx(205e-6, rel=0.01)
    assert v_copy == pytest.approx(0.1, rel=0.02)
    assert g_copy == pytest.approx(12e-6, rel=0.05)
    assert p_copy == pytest.approx(2.5, rel=0.05)


def test_copy_fit_refuses_a_sweep_that_misses_zero_or_the_signal_curve():
    voltage = np.arange(0, 0.81, 0.01)
    rest_curve = model.copy_current(voltage, 0, 0.5, 200e-6, 0.1, 0, 2.5, 0.69)
    with pytest.raises(MeasureError):
        model.fit_copy(voltage[5:], {0: rest_curve[5:], 300e-6: rest_curve[5:]}, 0.5, 4e3, 0.69)
    with pytest.raises(MeasureError):
        model.fit_copy(voltage, {0: rest_curve}, 0.5, 4e3, 0.69)


# Canceller and reference

def test_canceller_fit_recovers_k_and_the_zero():
    response = 0.083 * (1 + S * 59e-9) / (1 + S * 0.083 * 59e-9)
    k, tau1, tau2 = model.fit_canceller(FREQUENCY, response)
    assert k == pytest.approx(0.083, rel=0.01)
    assert tau1 == pytest.approx(59e-9, rel=0.01)
    assert tau2 == pytest.approx(0.083 * 59e-9, rel=0.01)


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

def test_card_names_every_parameter_and_refuses_a_missing_one():
    values = {name: 1.0 for name in model.SHOWN}
    text = model.card(values)
    assert text.startswith(".model ingtot_card ingtot ")
    assert all(f" {name}=1 " in text + " " for name in model.SHOWN)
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
