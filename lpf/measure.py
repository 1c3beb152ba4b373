"""Corner, gain and distortion figures from simulated waveforms and responses."""

import dataclasses
import math

import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure."""


@dataclasses.dataclass
class Response:
    dc_gain: float   # signed, so an inverted output shows
    f3db_hz: float


def _checked(*arrays, least=4):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.ndim != 1 or len(array) != len(arrays[0]) for array in arrays):
        raise MeasureError("the vectors differ in length or are not one-dimensional")
    if len(arrays[0]) < least:
        raise MeasureError(f"only {len(arrays[0])} points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("a vector holds values that are not finite")
    if np.any(np.diff(arrays[0].real) <= 0):
        raise MeasureError("the scale does not rise")
    return arrays


def _crossing(frequency, magnitude, level):
    """The first frequency where the magnitude falls through the level, interpolated in log-log."""
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB below its low-frequency gain inside the sweep")
    high = below[0]
    low = high - 1
    x0, x1 = math.log(frequency[low]), math.log(frequency[high])
    y0, y1 = math.log(magnitude[low]), math.log(magnitude[high])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def corner_from_ac(frequency, response):
    """-3 dB corner against the gain at the lowest swept frequency. No Q is assumed."""
    frequency, response = _checked(np.real(frequency), response)
    if frequency[0] <= 0:
        raise MeasureError("the sweep starts at or below 0 Hz")
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise MeasureError("the response is zero at the lowest frequency")
    gain = float(np.real(response[0]))
    sign = 1.0 if gain >= 0 else -1.0
    return Response(sign * float(magnitude[0]), _crossing(frequency, magnitude, magnitude[0] / math.sqrt(2)))


def node_capacitance(frequency, impedance):
    """Capacitance from a node's impedance to an injected current, the median over the sweep."""
    frequency, impedance = _checked(np.real(frequency), impedance, least=3)
    if np.any(impedance == 0):
        raise MeasureError("the node does not move under the injected current")
    values = np.imag(1 / impedance) / (2 * math.pi * frequency)
    if np.any(values <= 0):
        raise MeasureError("the node's admittance is not capacitive at every point")
    return float(np.median(values))


def gain_at(frequency, response, at_hz):
    """Gain in dB and phase in degrees at one frequency, interpolated in log frequency."""
    frequency, response = _checked(np.real(frequency), response, least=2)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz} Hz is outside the sweep")
    where = math.log(at_hz)
    logs = np.log(frequency)
    real = np.interp(where, logs, np.real(response))
    imaginary = np.interp(where, logs, np.imag(response))
    return 20 * math.log10(math.hypot(real, imaginary)), math.degrees(math.atan2(imaginary, real))


def _fourier(time, values, omega):
    """Integral of the piecewise-linear signal times exp(-j omega t) over the whole record."""
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    slope = np.diff(values) / np.diff(time)
    result = np.empty(len(omega), dtype=complex)
    for index, w in enumerate(omega):
        phase = np.exp(-1j * w * time)
        if w == 0:
            result[index] = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))
            continue
        ends = (values[0] * phase[0] - values[-1] * phase[-1]) / (1j * w)
        result[index] = ends - np.sum(slope * (phase[:-1] - phase[1:])) / w ** 2
    return result


def _derivative_transform(time, values, omega):
    """Transform of the signal's derivative, exact for a piecewise-linear record."""
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    slope = np.diff(values) / np.diff(time)
    result = np.empty(len(omega), dtype=complex)
    for index, w in enumerate(omega):
        if w == 0:
            result[index] = values[-1] - values[0]
            continue
        phase = np.exp(-1j * w * time)
        result[index] = np.sum(slope * (phase[:-1] - phase[1:])) / (1j * w)
    return result


def corner_from_step(time, stimulus, output, settle_tolerance=2e-3):
    """-3 dB corner from a step: H(f) is the ratio of the transforms of the two derivatives.

    The record must start before the step and end once the output has settled, because the
    transform of a derivative that is still moving at the end is cut off.
    """
    time, stimulus, output = _checked(time, stimulus, output, least=20)
    step = stimulus[-1] - stimulus[0]
    swing = output[-1] - output[0]
    if abs(step) < 1e-12 or np.ptp(stimulus) == 0:
        raise MeasureError("the stimulus has no step")
    if abs(swing) < 1e-12:
        raise MeasureError("the output does not move")
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if np.ptp(output[tail]) > settle_tolerance * abs(swing):
        raise MeasureError("the output has not settled by the end of the record")
    span = time[-1] - time[0]
    low, high = 2 / span, 0.5 / np.min(np.diff(time))

    def gain(f):
        w = 2 * math.pi * np.atleast_1d(f)
        return np.abs(_derivative_transform(time, output, w) / _derivative_transform(time, stimulus, w))

    reference = abs(swing / step)
    grid = np.geomspace(low, high, 80)
    magnitude = gain(grid)
    below = np.nonzero(magnitude < reference / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the step response gives no -3 dB point inside the record's band")
    lower, upper = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(lower * upper)
        if gain(middle)[0] < reference / math.sqrt(2):
            upper = middle
        else:
            lower = middle
    return Response(float(swing / step), math.sqrt(lower * upper))


def harmonics(time, values, fundamental_hz, count=9, periods=None):
    """Amplitudes of the fundamental and its harmonics over the last whole periods of the record."""
    time, values = _checked(time, values, least=8)
    period = 1 / fundamental_hz
    whole = math.floor((time[-1] - time[0]) / period * (1 + 1e-9))
    periods = whole if periods is None else periods
    if periods < 1 or periods > whole:
        raise MeasureError(f"the record holds {whole} whole periods, {periods} are needed")
    start = time[-1] - periods * period
    inside = time > start
    window_time = np.concatenate([[start], time[inside]])
    window_values = np.concatenate([[np.interp(start, time, values)], values[inside]])
    omega = 2 * math.pi * fundamental_hz * np.arange(1, count + 1)
    return 2 * np.abs(_fourier(window_time, window_values, omega)) / (periods * period)


def thd_db(amplitudes):
    """THD in dBc from the fundamental (first entry) and its harmonics (the rest)."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2 or not np.all(np.isfinite(amplitudes)) or amplitudes[0] <= 0:
        raise MeasureError("a fundamental and at least one harmonic are needed")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion == 0:
        raise MeasureError("no distortion at all: the record is too clean to be a simulation")
    return 20 * math.log10(distortion / amplitudes[0])


def thd_from_spectrum(frequency, amplitude, count=9, tolerance=0.01):
    """THD of a line spectrum in any order: the largest line is the fundamental."""
    frequency, amplitude = np.asarray(frequency, dtype=float), np.asarray(amplitude, dtype=float)
    if frequency.shape != amplitude.shape or len(frequency) < 2 or not np.all(np.isfinite(amplitude)):
        raise MeasureError("the spectrum needs matching frequency and amplitude lists")
    strongest = int(np.argmax(amplitude))
    fundamental = frequency[strongest]
    lines = [amplitude[strongest]]
    for order in range(2, count + 1):
        near = np.nonzero(np.abs(frequency - order * fundamental) <= tolerance * fundamental)[0]
        lines.append(float(np.max(amplitude[near])) if len(near) else 0.0)
    return fundamental, thd_db(lines)


def largest_shift_pct(reference, values):
    """The largest absolute departure of any value from the reference, in percent."""
    values = [float(value) for value in values]
    if not values or reference == 0 or not all(map(math.isfinite, [reference, *values])):
        raise MeasureError("a reference and at least one finite value are needed")
    return max(abs(value / reference - 1) * 100 for value in values)


def loop_gain(tv, ti):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain that is positive at low frequency."""
    frequency, gain = _checked(np.real(frequency), gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at low frequency: the loop feeds back with the wrong sign")
    unity = _crossing(frequency, magnitude, 1.0)
    phase = np.unwrap(np.angle(gain))
    at = float(np.interp(math.log(unity), np.log(frequency), phase))
    return unity, 180 + math.degrees(at)


def settle_time(time, values, tolerance, tail=0.05):
    """The last time the signal lies outside final*(1 +- tolerance); final is the mean of the last share 'tail'."""
    time, values = _checked(time, values, least=10)
    last = time >= time[-1] - tail * (time[-1] - time[0])
    final = float(np.mean(values[last]))
    if final == 0:
        raise MeasureError("the final value is zero, so no band can be drawn around it")
    if np.ptp(values[last]) > tolerance * abs(final):
        raise MeasureError("the signal is still moving at the end of the record")
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    index = outside[-1]
    if index == len(time) - 1:
        raise MeasureError("the signal leaves the band at the end of the record")
    return float(time[index + 1])


def slowest(times):
    """The latest of several settling times, whatever their order."""
    times = [float(value) for value in times]
    if not times or not all(map(math.isfinite, times)):
        raise MeasureError("no finite settling time")
    return max(times)


def largest_magnitude(values):
    """The largest absolute value among several signed figures, whatever their order."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError("no finite value")
    return max(abs(value) for value in values)


def window_droop_pct(time, difference, start, stop):
    """Share of a held differential voltage lost from start to stop, in percent."""
    time, difference = _checked(time, difference)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s lies outside the record")
    first = float(np.interp(start, time, difference))
    if abs(first) < 1e-3:
        raise MeasureError(f"the window opens with {first * 1e3:.3g} mV, so there is nothing to hold")
    return 100 * (1 - float(np.interp(stop, time, difference)) / first)


def chop_step_mv(plain_time, plain, chopped_time, chopped, start, chop, stop):
    """What the chop leaves on the C_cal difference at the window's end, from a run without and one with it.

    Both runs must agree from the window's opening up to the chop, or the difference is not the chop's.
    """
    plain_time, plain = _checked(plain_time, plain)
    chopped_time, chopped = _checked(chopped_time, chopped)
    ends = (plain_time[0], chopped_time[0]), (plain_time[-1], chopped_time[-1])
    if not max(ends[0]) <= start < chop < stop <= min(ends[1]):
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s with the chop at {chop:.6g} s is not inside both records")
    before = np.linspace(start, chop - 0.1 * (chop - start), 200)
    apart = np.max(np.abs(np.interp(before, plain_time, plain) - np.interp(before, chopped_time, chopped)))
    if apart > 1e-5:
        raise MeasureError(f"the two runs differ by {apart * 1e3:.3g} mV before the chop")
    return 1e3 * float(np.interp(stop, chopped_time, chopped) - np.interp(stop, plain_time, plain))


def discharge_rate(time, values, start, stop):
    """Slope of a straight least-squares fit from start to stop; a bent record fails."""
    time, values = _checked(time, values)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 points from {start:.6g} to {stop:.6g} s")
    slope, offset = np.polyfit(time[inside], values[inside], 1)
    bend = np.max(np.abs(values[inside] - (slope * time[inside] + offset)))
    if bend > 0.01 * abs(slope) * (stop - start):
        raise MeasureError(f"the record bends by {bend:.3g} from a straight line")
    return float(slope)


def balance_ratio(discharge, rate, scale, window):
    """Trial discharge over the one a small-signal discharge rate predicts for a step scale times larger."""
    values = [float(value) for value in (discharge, rate, scale, window)]
    if not all(map(math.isfinite, values)) or values[1] >= 0 or min(values[2:]) <= 0:
        raise MeasureError(f"the rate must be a finite fall, the scale and window positive: {values}")
    return values[0] / (-values[1] * values[2] * values[3])
