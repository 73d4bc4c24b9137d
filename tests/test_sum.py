"""Tests of the pixel sum measurements"""

import numpy as np
import pytest

from meas import sum as summed
from meas.waveform import MeasureError

NAMES = ["time", "v(out_hi)", "v(out_lo)", "i(vmeter_hi)", "i(vmeter_lo)"]
PULSE_TIME = np.linspace(0, 500e-9, 10001)


def write_table(path, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def bump(time, height, sigma=4e-9):
    return height * np.exp(-0.5 * ((time - 150e-9) / sigma) ** 2)


def pulse_run(path, high_mv, low_mv, high_charge, low_charge):
    """Gaussian output pulses and line currents of the given heights and charges."""
    time = PULSE_TIME
    unit = bump(time, 1.0, 10e-9) / (10e-9 * np.sqrt(2 * np.pi))
    write_table(path, [time, 0.5 + bump(time, high_mv / 1000), 0.4 + bump(time, low_mv / 1000),
                       12e-6 + high_charge * unit, 1.5e-6 + low_charge * unit])


def step_run(path, high_mv, low_mv):
    """Output moves of the given heights 2 us after the enable edge."""
    time = np.linspace(0, 12e-6, 2401)
    move = np.exp(-0.5 * ((time - 3e-6) / 0.3e-6) ** 2)
    write_table(path, [time, 0.5 + high_mv / 1000 * move, 0.4 + low_mv / 1000 * move,
                       np.full_like(time, 37e-6), np.full_like(time, 4.6e-6)])


def sum_folder(folder, high_mv=30.0, high_bend=None, low_bend=None, carried=75, disabled=0.002,
               step_on=(6.0, 0.5), step_off=(3.0, 0.25)):
    """Runs of the sum deck: linear unless a count is bent, the low line's current bent above `carried`."""
    high_bend = high_bend or {}
    low_bend = low_bend or {}
    for count in sorted(set(summed.HIGH_COUNTS) | set(summed.LOW_COUNTS)):
        lost = 0.8 if count > carried else 1.0
        pulse_run(folder / f"sum_{count}.txt", high_mv * count * high_bend.get(count, 1.0),
                  high_mv / 8 * count * low_bend.get(count, 1.0) * lost, 0.12e-12 * count, 0.015e-12 * count * lost)
    nominal = summed.DISABLED_COUNT * summed.PHOTOELECTRON
    pulse_run(folder / "disabled.txt", 0.0, 0.0, nominal / 4 * disabled, nominal / 32 * disabled)
    step_run(folder / "step_on.txt", *step_on)
    step_run(folder / "step_off.txt", *step_off)


def test_sum_figures_known_answer(tmp_path, printed):
    sum_folder(tmp_path, high_bend={20: 0.96}, low_bend={50: 1.03})
    summed.sum_(tmp_path)
    found = printed()
    assert found["pe_mv"] == pytest.approx(30.0, abs=0.1)
    assert found["fwhm_ns"] == pytest.approx(9.42, abs=0.05)
    assert found["hg_linearity_pct"] == pytest.approx(4.0, abs=0.05)
    assert found["lg_count_pe"] == 75
    assert found["lg_linearity_pct"] == pytest.approx(3.0, abs=0.05)
    assert found["enable_step_pe"] == pytest.approx(6.0 / 30.0, abs=0.005)


def test_sum_takes_the_worst_in_both_orders(tmp_path, printed):
    sum_folder(tmp_path, step_on=(3.0, 0.25), step_off=(9.0, 0.5), high_bend={2: 1.02, 10: 0.95})
    summed.sum_(tmp_path)
    found = printed()
    assert found["enable_step_pe"] == pytest.approx(9.0 / 30.0, abs=0.005)
    assert found["hg_linearity_pct"] == pytest.approx(5.0, abs=0.05)

    # The low output's step counts in its own photoelectrons
    sum_folder(tmp_path, step_on=(3.0, 3.0), step_off=(1.0, 0.25))
    summed.sum_(tmp_path)
    assert printed()["enable_step_pe"] == pytest.approx(3.0 / (30.0 / 8), abs=0.005)


def test_sum_stops_the_low_gain_range_where_the_line_compresses(tmp_path, printed):
    sum_folder(tmp_path, carried=50, low_bend={100: 0.5})
    summed.sum_(tmp_path)
    found = printed()
    assert found["lg_count_pe"] == 50
    assert found["lg_linearity_pct"] == pytest.approx(0.0, abs=0.05)


def test_disabled_share_known_answer(tmp_path, printed):
    sum_folder(tmp_path, disabled=0.002)
    summed.sum_share(tmp_path)
    assert printed()["disabled_share_pct"] == pytest.approx(0.2, abs=0.005)


def test_a_disabled_channel_on_the_line_is_its_whole_share(tmp_path, printed):
    sum_folder(tmp_path, disabled=0.5)
    summed.sum_share(tmp_path)
    assert printed()["disabled_share_pct"] == pytest.approx(50, abs=0.1)


def test_disabled_share_takes_the_worse_line(tmp_path, printed):
    nominal = summed.DISABLED_COUNT * summed.PHOTOELECTRON
    pulse_run(tmp_path / "disabled.txt", 0.0, 0.0, nominal / 4 * 0.01, nominal / 32 * 0.3)
    summed.sum_share(tmp_path)
    assert printed()["disabled_share_pct"] == pytest.approx(30, abs=0.1)
    pulse_run(tmp_path / "disabled.txt", 0.0, 0.0, nominal / 4 * 0.3, nominal / 32 * 0.01)
    summed.sum_share(tmp_path)
    assert printed()["disabled_share_pct"] == pytest.approx(30, abs=0.1)


def test_disabled_share_without_its_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        summed.sum_share(tmp_path)


def test_a_negative_pulse_fails(tmp_path):
    pulse_run(tmp_path / "sum_1.txt", -30.0, -3.0, 0.12e-12, 0.015e-12)
    with pytest.raises(MeasureError):
        summed.sum_pe(tmp_path)


def test_missing_or_garbled_runs_fail(tmp_path):
    sum_folder(tmp_path)
    (tmp_path / "step_off.txt").unlink()
    with pytest.raises(MeasureError):
        summed.sum_(tmp_path)
    sum_folder(tmp_path)
    (tmp_path / "sum_50.txt").write_text("time v(out_hi)\n1 2 3\n")
    with pytest.raises(MeasureError):
        summed.sum_(tmp_path)
