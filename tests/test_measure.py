import math

import numpy as np
import pytest

from lpf import measure


def first_order_ac(corner, gain=1.0, sign=1.0):
    frequency = np.geomspace(1, 1e6, 601)
    return frequency, sign * gain / (1 + 1j * frequency / corner)


def second_order_ac(corner, q, gain=1.0):
    frequency = np.geomspace(1, 1e6, 601)
    s = 1j * frequency / corner
    return frequency, gain / (s * s + s / q + 1)


def step_record(response, settle, rise=1e-9, points=4000, seed=3):
    """A step at 10 % of the record on a jittered time grid, as a simulator would give."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    time = np.cumsum(steps) / np.sum(steps) * settle
    time = np.concatenate([[0.0], time])
    start = 0.1 * settle
    edge = np.array([start, start + rise])
    time = np.unique(np.concatenate([time, edge]))
    stimulus = np.clip((time - start) / rise, 0, 1)
    after = np.clip(time - start, 0, None)
    return time, stimulus, response(after) * (time >= start)


def first_order_step(corner, gain=1.0):
    tau = 1 / (2 * math.pi * corner)
    return lambda t: gain * (1 - np.exp(-t / tau)), 25 * tau


def second_order_step(corner, q, gain=1.0):
    omega = 2 * math.pi * corner
    zeta = 1 / (2 * q)
    damped = omega * math.sqrt(1 - zeta ** 2)

    def response(t):
        envelope = np.exp(-zeta * omega * t)
        return gain * (1 - envelope * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t)))

    return response, 30 / (zeta * omega)


def test_first_order_corner_from_ac(case):
    known = case("first_order.json")
    result = measure.corner_from_ac(*first_order_ac(known["corner_hz"]))
    assert result.f3db_hz == pytest.approx(known["corner_hz"], rel=5e-3)
    assert result.dc_gain == pytest.approx(1.0, rel=1e-4)


def test_first_order_corner_from_step(case):
    known = case("first_order.json")
    response, span = first_order_step(known["corner_hz"])
    result = measure.corner_from_step(*step_record(response, span))
    assert result.f3db_hz == pytest.approx(known["corner_hz"], rel=5e-3)
    assert result.dc_gain == pytest.approx(1.0, rel=1e-3)


def test_butterworth_corner_from_both(case):
    known = case("butterworth.json")
    from_ac = measure.corner_from_ac(*second_order_ac(known["corner_hz"], known["q"]))
    response, span = second_order_step(known["corner_hz"], known["q"])
    from_step = measure.corner_from_step(*step_record(response, span))
    assert from_ac.f3db_hz == pytest.approx(known["corner_hz"], rel=5e-3)
    assert from_step.f3db_hz == pytest.approx(known["corner_hz"], rel=5e-3)


def test_peaked_response_is_not_taken_for_butterworth():
    # Q = 2 puts the -3 dB point near 1.55 times f0, which a Butterworth assumption would miss.
    response, span = second_order_step(1000.0, 2.0)
    result = measure.corner_from_step(*step_record(response, span, points=8000))
    s = lambda f: 1j * f / 1000.0
    exact = next(f for f in np.linspace(1000, 3000, 200001) if abs(1 / (s(f) ** 2 + s(f) / 2 + 1)) < 1 / math.sqrt(2))
    assert result.f3db_hz == pytest.approx(exact, rel=5e-3)


def test_time_scale_by_two_halves_the_corner(case):
    known = case("first_order.json")
    response, span = first_order_step(known["corner_hz"])
    time, stimulus, output = step_record(response, span)
    slow = measure.corner_from_step(2 * time, stimulus, output)
    assert slow.f3db_hz == pytest.approx(known["corner_hz"] / 2, rel=5e-3)


def test_swapped_output_sign_shows_in_gain(case):
    known = case("first_order.json")
    response, span = first_order_step(known["corner_hz"])
    time, stimulus, output = step_record(response, span)
    assert measure.corner_from_step(time, stimulus, -output).dc_gain == pytest.approx(-1.0, rel=1e-3)
    frequency, inverted = first_order_ac(known["corner_hz"], sign=-1.0)
    assert measure.corner_from_ac(frequency, inverted).dc_gain < 0
    gain, phase = measure.gain_at(frequency, inverted, 100.0)
    assert abs(phase) > 170


def test_gain_of_two_shows(case):
    known = case("first_order.json")
    gain, _ = measure.gain_at(*first_order_ac(known["corner_hz"], gain=2.0), 1.0)
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_unsettled_step_fails(case):
    known = case("first_order.json")
    response, span = first_order_step(known["corner_hz"])
    time, stimulus, output = step_record(response, span / 10)
    with pytest.raises(measure.MeasureError, match="settled"):
        measure.corner_from_step(time, stimulus, output)


def test_step_without_edge_fails():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.corner_from_step(time, np.zeros(100), np.linspace(0, 1, 100))


def test_ac_that_never_falls_fails():
    frequency = np.geomspace(1, 1e3, 50)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.corner_from_ac(frequency, np.ones(50, dtype=complex))


def test_nan_in_record_fails(case):
    known = case("first_order.json")
    frequency, response = first_order_ac(known["corner_hz"])
    response[10] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.corner_from_ac(frequency, response)


def tone(known, scale_second=1.0):
    time = np.linspace(0, 5e-3, 20001)
    values = np.zeros_like(time)
    for order, (amplitude, phase) in enumerate(zip(known["amplitudes"], known["phases_deg"]), start=1):
        factor = scale_second if order == 2 else 1.0
        values += factor * amplitude * np.sin(2 * math.pi * order * known["fundamental_hz"] * time + math.radians(phase))
    return time, values + 0.35


def test_thd_of_known_harmonics(case):
    known = case("harmonics.json")
    amplitudes = measure.harmonics(*tone(known), known["fundamental_hz"], count=5, periods=4)
    assert amplitudes[:4] == pytest.approx(known["amplitudes"], rel=1e-3, abs=1e-8)
    assert measure.thd_db(amplitudes) == pytest.approx(known["thd_dbc"], abs=0.05)


def test_doubled_harmonic_raises_thd(case):
    known = case("harmonics.json")
    plain = measure.thd_db(measure.harmonics(*tone(known), known["fundamental_hz"], count=5, periods=4))
    doubled = measure.thd_db(measure.harmonics(*tone(known, 2.0), known["fundamental_hz"], count=5, periods=4))
    assert doubled - plain > 4.5


def test_wrong_fundamental_changes_thd(case):
    known = case("harmonics.json")
    wrong = measure.thd_db(measure.harmonics(*tone(known), 2 * known["fundamental_hz"], count=4, periods=4))
    assert abs(wrong - known["thd_dbc"]) > 10


def test_spectrum_in_both_orders(case):
    known = case("spectrum.json")
    for order in ("ascending", "shuffled"):
        fundamental, thd = measure.thd_from_spectrum(known[order]["frequency"], known[order]["amplitude"])
        assert fundamental == 1000
        assert thd == pytest.approx(known["thd_dbc"], abs=0.01)


def test_record_too_short_for_periods_fails(case):
    known = case("harmonics.json")
    time, values = tone(known)
    with pytest.raises(measure.MeasureError, match="whole periods"):
        measure.harmonics(time, values, known["fundamental_hz"], periods=50)


def test_largest_shift_in_both_orders():
    assert measure.largest_shift_pct(100.0, [102.0, 97.0]) == pytest.approx(3.0)
    assert measure.largest_shift_pct(100.0, [97.0, 102.0]) == pytest.approx(3.0)
    assert measure.largest_shift_pct(100.0, [101.0, 98.5]) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.largest_shift_pct(100.0, [])


def two_pole_loop(gain, first, second):
    frequency = np.geomspace(1, 1e8, 2001)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / (math.hypot(1, middle / first) * math.hypot(1, middle / second))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def test_phase_margin_of_two_pole_loop():
    unity, margin = measure.phase_margin(*two_pole_loop(1000.0, 10.0, 20e3))
    exact_unity, exact = exact_margin(1000.0, 10.0, 20e3)
    assert unity == pytest.approx(exact_unity, rel=5e-3)
    assert margin == pytest.approx(exact, abs=0.3)


def test_doubled_loop_gain_lowers_margin():
    _, plain = measure.phase_margin(*two_pole_loop(1000.0, 10.0, 20e3))
    _, doubled = measure.phase_margin(*two_pole_loop(2000.0, 10.0, 20e3))
    assert plain - doubled > 5


def test_wrong_feedback_sign_fails():
    frequency, gain = two_pole_loop(1000.0, 10.0, 20e3)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        measure.phase_margin(frequency, -gain)


def test_double_injection_recovers_loop():
    # Driver of gain A behind a source impedance, broken where it meets a capacitive load.
    frequency = np.geomspace(1, 1e6, 200)
    s = 2j * math.pi * frequency
    forward, load, source = 100 / (1 + s / 1e3), 1 / (1e-9 * s), 1e5
    voltage_ratio = forward + source / load
    current_ratio = (1 + forward) * load / source
    exact = forward * load / (load + source)
    assert np.allclose(measure.loop_gain(voltage_ratio, current_ratio), exact, rtol=1e-9)
    assert not np.allclose(measure.loop_gain(voltage_ratio, current_ratio), forward, rtol=1e-2)


def test_settle_time_of_exponential():
    time = np.linspace(0, 1e-3, 20001)
    values = 20e-9 * (1 - np.exp(-time / 50e-6))
    assert measure.settle_time(time, values, 0.1) == pytest.approx(50e-6 * math.log(10), rel=2e-3)
    assert measure.settle_time(time, values, 1e-3) == pytest.approx(50e-6 * math.log(1000), rel=2e-3)


def test_settle_time_of_overshoot_counts_last_exit():
    time = np.linspace(0, 1e-3, 20001)
    values = 1 - np.exp(-time / 20e-6) * np.cos(2 * math.pi * time / 100e-6)
    exits = time[np.abs(values - 1) > 0.1]
    assert measure.settle_time(time, values, 0.1) == pytest.approx(exits[-1], abs=1e-7)


def test_unsettled_signal_fails():
    time = np.linspace(0, 1e-3, 2001)
    with pytest.raises(measure.MeasureError, match="moving"):
        measure.settle_time(time, time * 1e-6, 0.001)


def test_slowest_in_both_orders():
    assert measure.slowest([120e-6, 80e-6]) == 120e-6
    assert measure.slowest([80e-6, 120e-6]) == 120e-6


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude([0.12, -0.31]) == pytest.approx(0.31)
    assert measure.largest_magnitude([-0.31, 0.12]) == pytest.approx(0.31)
    assert measure.largest_magnitude([0.25, -0.05]) == pytest.approx(0.25)
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude([float("nan")])


def test_node_capacitance_of_a_known_node():
    frequency = np.linspace(1e6, 3e6, 5)
    impedance = 1 / (2e-9 + 1j * 2 * np.pi * frequency * 10.2e-12)
    assert measure.node_capacitance(frequency, impedance) == pytest.approx(10.2e-12, rel=1e-9)


def test_node_capacitance_refuses_an_inductive_node():
    frequency = np.linspace(1e6, 3e6, 5)
    with pytest.raises(measure.MeasureError):
        measure.node_capacitance(frequency, 1j * 2 * np.pi * frequency * 1e-3)
