"""Edge finding of the post scripts, on short synthetic logic lines."""

import shutil

import numpy as np
import pytest

from conftest import CASES
from lpf import measure, post, raw

TIME = np.arange(8) * 1e-6


def test_rising_finds_the_crossing_after_the_start():
    line = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert post._rising(TIME, line, 0.6) == pytest.approx(1.5e-6)
    assert post._rising(TIME, line, 0.6, after=3e-6) == pytest.approx(5.5e-6)


def test_a_line_already_high_at_the_start_is_not_a_rising_edge():
    # A line that rises on the same clock edge as the start must not count as rising there.
    line = np.array([0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    with pytest.raises(measure.MeasureError):
        post._rising(TIME, line, 0.6, after=2e-6)


def test_falling_finds_the_fall_not_the_low_state():
    line = np.array([0, 0, 1.2, 1.2, 1.2, 0, 0, 0])
    assert post._falling(TIME, line, 0.6, after=1e-6) == pytest.approx(4.5e-6)


# CORNER MATCH AND RECALIBRATION

def _butterworth_files(folder, ac_corner, step_corner, step=2e-3):
    frequency = np.geomspace(10, 1e6, 501)
    s = 1j * frequency / ac_corner
    ac = 1 / (s * s + np.sqrt(2) * s + 1)
    names = ["frequency", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    raw.write(folder / "corner_ac.raw", "AC Analysis", names,
              np.column_stack([frequency, 0.35 + 0.5 + 0j * frequency, 0.35 - 0.5 + 0j * frequency,
                               0.35 + ac / 2, 0.35 - ac / 2]))
    omega = 2 * np.pi * step_corner
    time = np.unique(np.concatenate([np.linspace(0, 420e-6, 4201), [20e-6, 20.1e-6]]))
    stimulus = step * np.clip((time - 20e-6) / 100e-9, 0, 1)
    after = np.clip(time - 20e-6, 0, None)
    damped = omega / np.sqrt(2)
    output = stimulus[-1] * (1 - np.exp(-damped * after) * (np.cos(damped * after) + np.sin(damped * after))) * (time >= 20e-6)
    raw.write(folder / "corner_step.raw", "Transient Analysis", names,
              np.column_stack([time, 0.35 + stimulus / 2, 0.35 - stimulus / 2, 0.35 + output / 2, 0.35 - output / 2]))


def test_corner_match_reads_one_percent(tmp_path):
    _butterworth_files(tmp_path, 10000.0, 9900.0)
    figures = post.corner_match(tmp_path)
    assert figures["f3db_ac_hz"] == pytest.approx(10000.0, rel=2e-4)
    assert figures["f3db_step_hz"] == pytest.approx(9900.0, rel=2e-3)
    assert figures["difference_pct"] == pytest.approx(-1.0, abs=0.2)


def test_corner_match_without_step_fails(tmp_path):
    _butterworth_files(tmp_path, 10000.0, 10000.0, step=0.0)
    with pytest.raises(measure.MeasureError):
        post.corner_match(tmp_path)


def _recalibration_file(folder, cold_mv, warm_mv, pulse=100e-6):
    """Two searches with the logic's lines drawn as a test pattern: rest, pulse, trial 1, and so on."""
    time = np.arange(0, 800e-6, 0.1e-6)
    high = lambda *spans: sum(((time >= a) & (time < b)).astype(float) for a, b in spans) * 1.2
    wake, release, again = 5e-6, 5e-6 + pulse, 5e-6 + pulse + 402e-6
    rst_n = 1.2 - high((0, release), (again, again + pulse))
    cal_en = high((wake, release + 400e-6), (again, 800e-6))
    done = high((release + 400e-6, again))
    starts = [release + 6e-6, again + pulse + 6e-6]
    cal_rst = high((wake, starts[0]), (again, starts[1]))
    sample = high((starts[0] + 64e-6, starts[0] + 66e-6), (starts[1] + 64e-6, starts[1] + 66e-6))
    held = np.full_like(time, 0.2364)
    for start, fall in zip(starts, (cold_mv, warm_mv)):
        inside = (time >= start) & (time < start + 64e-6)
        held[inside] = 0.2364 - fall * 1e-3 * (time[inside] - start) / 64e-6
        held[time >= start + 64e-6] = 0.2364 - fall * 1e-3
        held[time >= start + 70e-6] = 0.2364
    trims = [np.zeros_like(time)] * 5
    names = ["time", "v(rst_n)", "v(done)", "v(cal_en)", "v(cal_rst)", "v(cal_sample)",
             *(f"v(trim{bit})" for bit in range(5)), "v(xdut.capp)", "v(xdut.capn)"]
    raw.write(folder / "recalibrate.raw", "Transient Analysis", names,
              np.column_stack([time, rst_n, done, cal_en, cal_rst, sample, *trims, 0.45 + held / 2, 0.45 - held / 2]))
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_recalibration_error_is_cold_against_warm(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _recalibration_file(tmp_path, cold_mv=210.0, warm_mv=240.0)
    figures = post.recalibrate(tmp_path)
    assert figures["trial1_charge_error_pct"] == pytest.approx(-12.5, abs=0.1)
    assert figures["pulse_us"] == pytest.approx(100.0, abs=0.5)


def test_recalibration_without_repeat_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _recalibration_file(tmp_path, cold_mv=240.0, warm_mv=0.0)
    with pytest.raises(measure.MeasureError):
        post.recalibrate(tmp_path)


def test_recalibration_from_a_transient_fallback_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _recalibration_file(tmp_path, cold_mv=240.0, warm_mv=240.0)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(measure.MeasureError):
        post.recalibrate(tmp_path)


# CALIBRATION

def _calibration_files(folder, corner=10046.0, held=14, cal_en=0.0, end=656e-6, gain=1.0):
    """A search that ends at code 14 (01110) with a steady replica tail, then the AC run at the held code."""
    time = np.arange(0, end, 0.1e-6)
    high = lambda *spans: sum(((time >= a) & (time < b)).astype(float) for a, b in spans) * 1.2
    rst_n = high((250e-6, 1))
    done = high((647.5e-6, 1))
    cal_rst = high((250e-6, 260e-6), (330e-6, 352e-6), (420e-6, 436e-6))
    chop = high((384e-6, 416e-6), (468e-6, 500e-6))
    sample = high((416e-6, 418e-6), (500e-6, 502e-6))
    trims = [np.zeros_like(time), high((500e-6, 1)), high((420e-6, 1)), high((330e-6, 1)), high((0, 330e-6))]
    tail = np.full_like(time, 252e-9)
    names = ["time", "v(rst_n)", "v(done)", "v(cal_rst)", "v(chop)", "v(cal_sample)",
             *(f"v(trim{bit})" for bit in range(5)), "replica_tail"]
    raw.write(folder / "calibrate.raw", "Transient Analysis", names,
              np.column_stack([time, rst_n, done, cal_rst, chop, sample, *trims, tail]))

    levels = [1.2 * ((held >> bit) & 1) for bit in range(5)]
    raw.write(folder / "calibrate_op.raw", "Operating Point", [*(f"v(trim{bit})" for bit in range(5)), "v(cal_en)"],
              np.array([[*levels, cal_en]]))

    frequency = np.geomspace(10, 1e5, 401)
    s = 1j * frequency / corner
    response = gain / (s * s + np.sqrt(2) * s + 1)
    raw.write(folder / "calibrate_ac.raw", "AC Analysis", ["frequency", "v(inp)", "v(inn)", "v(outp)", "v(outn)"],
              np.column_stack([frequency, 0.35 + 0.5 + 0j * frequency, 0.35 - 0.5 + 0j * frequency,
                               0.35 + response / 2, 0.35 - response / 2]))
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    shutil.copy(CASES / "rusage_two_blocks.txt", folder / "rusage.txt")


def test_calibration_reads_the_ac_corner_at_the_found_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _calibration_files(tmp_path)
    figures = post.calibrate(tmp_path)
    assert figures["f3db_hz"] == pytest.approx(10046.0, rel=1e-4)
    assert figures["code"] == 14
    assert figures["cycles"] == pytest.approx(397.5, abs=0.05)
    assert figures["charge_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["time_points"] == 50992 and figures["newton_iterations"] == 101985


@pytest.mark.parametrize("change", [{"held": 15}, {"cal_en": 1.2}, {"cal_en": 0.6}, {"end": 650e-6}, {"gain": -1.0}])
def test_calibration_fails_on_an_unusable_run(tmp_path, monkeypatch, change):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _calibration_files(tmp_path, **change)
    with pytest.raises(measure.MeasureError):
        post.calibrate(tmp_path)


def test_calibration_from_a_transient_fallback_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _calibration_files(tmp_path)
    (tmp_path / "run.log").write_text("Warning: gmin stepping failed\nNote: Transient op started\n")
    with pytest.raises(measure.MeasureError):
        post.calibrate(tmp_path)


def _out_of_step_messages():
    """Each message of d_cosim or the Icarus shim in the test log, with the lines that follow it."""
    return (CASES / "cosim_out_of_step.log").read_text().strip().split("\n\n")


def test_the_test_log_holds_every_out_of_step_message_once():
    messages = _out_of_step_messages()
    assert sorted(kind for kind in post.OUT_OF_STEP for block in messages if kind in block.lower()) == sorted(post.OUT_OF_STEP)
    assert len(messages) == len(post.OUT_OF_STEP)


@pytest.mark.parametrize("message", _out_of_step_messages())
def test_calibration_fails_when_the_logic_ran_out_of_step(tmp_path, monkeypatch, message):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _calibration_files(tmp_path)
    (tmp_path / "run.log").write_text(f"Using KLU as Direct Linear Solver\n{message}\nNo. of Data Rows : 5543\n")
    with pytest.raises(measure.MeasureError, match="out of step"):
        post.calibrate(tmp_path)


@pytest.mark.parametrize("message", _out_of_step_messages())
def test_recalibration_fails_when_the_logic_ran_out_of_step(tmp_path, monkeypatch, message):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _recalibration_file(tmp_path, cold_mv=240.0, warm_mv=240.0)
    (tmp_path / "run.log").write_text(f"Note: Starting dynamic gmin stepping\n{message}\n")
    with pytest.raises(measure.MeasureError, match="out of step"):
        post.recalibrate(tmp_path)


def test_calibration_without_a_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _calibration_files(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError, match="no simulator log"):
        post.calibrate(tmp_path)


# POWER-DOWN

def _butterworth_step(time, start, corner, step=2e-3):
    omega = 2 * np.pi * corner / np.sqrt(2)
    after = np.clip(time - start, 0, None)
    return step * (1 - np.exp(-omega * after) * (np.cos(omega * after) + np.sin(omega * after))) * (time >= start)


def _wake_file(folder, name, tau_us, corners=None, tail_na=42.0, after_us=800.0):
    """pd high from 450 to 550 us, the unit tail rising as 1 - exp(-t / tau) after it; steps at 200 us and at after_us."""
    time = np.unique(np.concatenate([np.arange(0, 1050e-6, 0.2e-6), [1050e-6]]))
    asserted, released = 450e-6, 550e-6
    pd = 1.2 * ((time >= asserted) & (time < released))
    tail = tail_na * 1e-9 * np.where(time < asserted, 1.0,
                                     np.where(time < released, 1e-4, 1 - np.exp(-(time - released) / (tau_us * 1e-6))))
    stimulus = np.zeros_like(time)
    output = np.zeros_like(time)
    if corners:
        before = time < asserted
        stimulus[before] = 2e-3 * np.clip((time[before] - 200e-6) / 100e-9, 0, 1)
        output[before] = _butterworth_step(time[before], 200e-6, corners[0])
        late = time >= after_us * 1e-6
        stimulus[late] = 2e-3 * np.clip((time[late] - after_us * 1e-6) / 100e-9, 0, 1)
        output[late] = _butterworth_step(time[late], after_us * 1e-6, corners[1])
    names = ["time", "v(pd)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "tail"]
    raw.write(folder / name, "Transient Analysis", names,
              np.column_stack([time, pd, 0.35 + stimulus / 2, 0.35 - stimulus / 2, 0.35 + output / 2,
                               0.35 - output / 2, tail]))


def test_pd_wake_reads_settling_and_corner_shift(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _wake_file(tmp_path, "pd_wake.raw", tau_us=20.0, corners=(10000.0, 10100.0))
    figures = post.pd_wake(tmp_path)
    # 1 - exp(-t / tau) enters 10 % at tau ln 10 and 0.1 % at tau ln 1000
    assert figures["wake_settle_us"] == pytest.approx(20.0 * np.log(10), abs=0.3)
    assert figures["wake_ready_us"] == pytest.approx(20.0 * np.log(1000), abs=0.3)
    assert figures["f3db_before_hz"] == pytest.approx(10000.0, rel=2e-3)
    assert figures["corner_shift_pct"] == pytest.approx(1.0, abs=0.1)


def test_pd_wake_shift_has_the_sign_of_the_later_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _wake_file(tmp_path, "pd_wake.raw", tau_us=20.0, corners=(10100.0, 10000.0))
    assert post.pd_wake(tmp_path)["corner_shift_pct"] == pytest.approx(-0.99, abs=0.1)


def test_pd_wake_refuses_a_step_before_ready(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _wake_file(tmp_path, "pd_wake.raw", tau_us=20.0, corners=(10000.0, 10000.0), after_us=700.0)
    with pytest.raises(measure.MeasureError):
        post.pd_wake(tmp_path)


def test_pd_wake_long_gives_the_whole_record_when_the_core_stays_off(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _wake_file(tmp_path, "pd_wake_long.raw", tau_us=20.0, tail_na=0.005)
    figures = post.pd_wake_long(tmp_path)
    # the record runs 500 us past the release at 550 us
    assert figures["wake_settle_us"] == pytest.approx(500.0, abs=0.5)
    assert figures["wake_ready_us"] == pytest.approx(500.0, abs=0.5)


def test_pd_wake_long_reads_a_slow_wake(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    _wake_file(tmp_path, "pd_wake_long.raw", tau_us=40.0)
    figures = post.pd_wake_long(tmp_path)
    assert figures["wake_settle_us"] == pytest.approx(40.0 * np.log(10), abs=0.5)
    assert figures["wake_ready_us"] == pytest.approx(40.0 * np.log(1000), abs=0.5)


def test_pd_wake_without_a_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        post.pd_wake_long(tmp_path)
