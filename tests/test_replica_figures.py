import math

import numpy as np
import pytest

from lpf import measure

WINDOW = np.linspace(0, 100e-6, 1001)


def held(tau, start=10e-6, level=0.2364):
    """A differential voltage precharged to level and released at start into a leak with time constant tau."""
    return np.where(WINDOW < start, level, level * np.exp(-(WINDOW - start) / tau))


def test_droop_of_a_known_leak():
    # 64 us into a 6.4 ms leak loses 1 - exp(-0.01) = 0.995 %.
    droop = measure.window_droop_pct(WINDOW, held(6.4e-3), 10e-6, 74e-6)
    assert droop == pytest.approx(100 * (1 - math.exp(-0.01)), rel=1e-3)
    assert measure.window_droop_pct(WINDOW, held(3.2e-3), 10e-6, 74e-6) == pytest.approx(2 * droop, rel=1e-2)


def test_growth_shows_as_negative_droop():
    assert measure.window_droop_pct(WINDOW, held(-6.4e-3), 10e-6, 74e-6) < 0


def test_droop_needs_a_precharge_and_a_window_inside_the_record():
    with pytest.raises(measure.MeasureError, match="nothing to hold"):
        measure.window_droop_pct(WINDOW, held(6.4e-3, level=0.0), 10e-6, 74e-6)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.window_droop_pct(WINDOW, held(6.4e-3), 10e-6, 140e-6)


def test_chop_step_with_its_sign():
    plain = held(6.4e-3)
    chopped = plain - np.where(WINDOW >= 42e-6, 1.35e-3, 0.0)
    step = measure.chop_step_mv(WINDOW, plain, WINDOW, chopped, 10.5e-6, 42e-6, 73.9e-6)
    assert step == pytest.approx(-1.35, abs=1e-6)
    assert measure.chop_step_mv(WINDOW, chopped, WINDOW, plain, 10.5e-6, 42e-6, 73.9e-6) == pytest.approx(1.35, abs=1e-6)


def test_chop_step_on_different_time_grids():
    other = np.linspace(0, 100e-6, 1733)
    plain = held(6.4e-3)
    chopped = np.interp(other, WINDOW, plain) - np.where(other >= 42e-6, 0.2e-3, 0.0)
    assert measure.chop_step_mv(WINDOW, plain, other, chopped, 10.5e-6, 42e-6, 73.9e-6) == pytest.approx(-0.2, abs=2e-3)


def test_runs_that_differ_before_the_chop_fail():
    plain = held(6.4e-3)
    with pytest.raises(measure.MeasureError, match="before the chop"):
        measure.chop_step_mv(WINDOW, plain, WINDOW, plain + 1e-3, 10.5e-6, 42e-6, 73.9e-6)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.chop_step_mv(WINDOW, plain, WINDOW[:500], plain[:500], 10.5e-6, 42e-6, 73.9e-6)


def test_balance_ratio_of_the_design_point():
    # Six unit pairs of 0.628 uS on 10 pF fall 0.188 mV/us at 0.5 mV; at 10 mV that is 241.3 mV in 64 us.
    rate = -6 * 0.6283e-6 * 0.0005 / 10e-12
    assert measure.balance_ratio(0.2413 * 0.9926, rate, 20, 64e-6) == pytest.approx(0.9926, rel=1e-3)
    assert measure.balance_ratio(0.2413, rate / 2, 20, 64e-6) == pytest.approx(2.0, rel=1e-3)


def test_balance_ratio_refuses_a_rise_or_a_missing_rate():
    with pytest.raises(measure.MeasureError):
        measure.balance_ratio(0.2413, 188.0, 20, 64e-6)
    with pytest.raises(measure.MeasureError):
        measure.balance_ratio(0.2413, float("nan"), 20, 64e-6)


def test_discharge_rate_of_a_line_and_a_bent_record():
    time = np.linspace(0, 64e-6, 641)
    assert measure.discharge_rate(time, 0.236 - 188.0 * time, 2e-6, 30e-6) == pytest.approx(-188.0, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="bends"):
        measure.discharge_rate(time, 0.236 - 188.0 * time + np.where(time > 16e-6, 1e-3, 0), 2e-6, 30e-6)


@pytest.mark.parametrize("bench", ["replica_window", "balance"])
def test_post_without_its_raw_files_fails(bench, tmp_path, capsys):
    from lpf import post

    (tmp_path / "decay.raw").write_bytes(b"Title: cut short\n")
    assert post.main([bench, str(tmp_path)]) == 1
    assert "failed" in capsys.readouterr().err
