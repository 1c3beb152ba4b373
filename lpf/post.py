"""Figures of the testbenches, printed as 'name = value' from the raw files a deck wrote."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import cost, measure, raw

CLOCK_PERIOD = 1e-6
READY = 250 * CLOCK_PERIOD  # the logic raises ready this long after pd falls
STEP_MIN = 1e-3  # smallest differential input step that a step post accepts
LOOPS = ("stage_a", "stage_b", "replica")
# d_cosim's and the Icarus shim's messages for a logic run out of step with the analog solver
OUT_OF_STEP = ("time reversal", "impossible delay", "event is in the past", "output in the past", "behind vtime")


def _supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def _rising(time, values, level, after=0.0):
    """The first upward crossing of level at or after 'after'; a signal already above it there must fall first."""
    above = values > level
    for i in np.nonzero(above[1:] & ~above[:-1] & (time[1:] >= after))[0] + 1:
        crossing = float(np.interp(level, [values[i - 1], values[i]], [time[i - 1], time[i]]))
        if crossing >= after:
            return crossing
    raise measure.MeasureError(f"the signal never rises through {level:.3g} V after {after:.6g} s")


def differential_ac(plot, plus, minus, in_plus="v(inp)", in_minus="v(inn)"):
    return np.real(plot.scale), (plot[plus] - plot[minus]) / (plot[in_plus] - plot[in_minus])


def calibrate(folder):
    """The search from the transient, and the corner from AC at the code it found, in the same run.

    The deck reads the code off the trim lines as the transient ends and holds the lines at it for
    the AC run. The held code must equal the one on the trim lines 5 cycles after done.
    """
    _logic_in_step(folder)
    plot = raw.read_one(folder / "calibrate.raw", "Transient")
    time, half = plot.scale, _supply() / 2
    released = _rising(time, plot["v(rst_n)"], half)
    finished = _rising(time, plot["v(done)"], half, after=released)
    code_time = finished + 5 * CLOCK_PERIOD
    if code_time > time[-1]:
        raise measure.MeasureError(f"the transient ends {(code_time - time[-1]) * 1e6:.3g} us before the code is read")
    code = _code(plot, code_time, half)
    _no_transient_fallback(folder, "the AC run's operating point")
    held = _held_code(raw.read_one(folder / "calibrate_op.raw", "Operating Point"), half)
    if held != code:
        raise measure.MeasureError(f"the AC run held code {held}, but the search found {code}")
    ac = raw.read_one(folder / "calibrate_ac.raw", "AC")
    response = measure.corner_from_ac(*differential_ac(ac, "v(outp)", "v(outn)"))
    if response.dc_gain <= 0:
        raise measure.MeasureError(f"the AC output is inverted (gain {response.dc_gain:.3g})")
    transient = cost.read_usage(folder / "rusage.txt")[0]
    return {"f3db_hz": response.f3db_hz, "dc_gain": response.dc_gain, "code": code,
            "cycles": (finished - released) / CLOCK_PERIOD} | _trial_errors(plot, released, half) | {
            "time_points": int(transient["time_points"]), "newton_iterations": int(transient["iterations"])}


def _held_code(point, half):
    """The code on the trim lines at the AC run's operating point, with the calibration path off."""
    if point.data.shape[0] != 1:
        raise measure.MeasureError(f"the operating point holds {point.data.shape[0]} points, not one")
    levels = [float(np.real(point[f"v(trim{bit})"][0])) for bit in range(5)] + [float(np.real(point["v(cal_en)"][0]))]
    if any(half / 4 < level < 2 * half - half / 4 for level in levels):
        raise measure.MeasureError(f"a logic line sits between the rails at the operating point: {levels}")
    if levels[5] > half:
        raise measure.MeasureError("cal_en is high at the AC run's operating point")
    return sum((level > half) << bit for bit, level in enumerate(levels[:5]))


def _code(plot, at, half):
    """The trim code on the lines trim4 to trim0 at time 'at'."""
    return sum((float(np.interp(at, plot.scale, plot[f"v(trim{bit})"])) > half) << bit for bit in range(5))


def _step_response(plot, after):
    """Corner of the first differential input step after 'after', from 10 us before it to the record's end."""
    time = plot.scale
    stimulus = plot["v(inp)"] - plot["v(inn)"]
    output = plot["v(outp)"] - plot["v(outn)"]
    resting = float(np.interp(after, time, stimulus))
    moved = np.nonzero((time > after) & (np.abs(stimulus - resting) > 0.1 * STEP_MIN))[0]
    if len(moved) == 0:
        raise measure.MeasureError(f"no input step after {after:.6g} s")
    window = time >= time[moved[0]] - 10e-6
    response = measure.corner_from_step(time[window], stimulus[window], output[window])
    if response.dc_gain <= 0:
        raise measure.MeasureError(f"the output steps against the input (gain {response.dc_gain:.3g})")
    return response


def corner_match(folder):
    """Step corner against AC corner at the same fixed code and state."""
    ac = raw.read_one(folder / "corner_ac.raw", "AC")
    step = raw.read_one(folder / "corner_step.raw", "Transient")
    small = measure.corner_from_ac(*differential_ac(ac, "v(outp)", "v(outn)"))
    if small.dc_gain <= 0:
        raise measure.MeasureError(f"the AC output is inverted (gain {small.dc_gain:.3g})")
    response = _step_response(step, float(step.scale[0]))
    return {"f3db_step_hz": response.f3db_hz, "f3db_ac_hz": small.f3db_hz,
            "difference_pct": (response.f3db_hz / small.f3db_hz - 1) * 100}


def recalibrate(folder):
    """Trial 1 after an rst_n pulse from the rest state against trial 1 of a warm repeat.

    Each trial's discharge is the fall of capp - capn from just before cal_rst falls to just
    after cal_sample rises, when the hold switches have opened. The two trials run at the same
    code from the same precharge, so the switching steps at both edges are common to them.
    """
    _no_transient_fallback(folder, "the rest state's operating point")
    _logic_in_step(folder)
    plot = raw.read_one(folder / "recalibrate.raw", "Transient")
    time, half = plot.scale, _supply() / 2
    held = plot["v(xdut.capp)"] - plot["v(xdut.capn)"]
    woken = _rising(time, plot["v(cal_en)"], half)
    discharge, releases = [], []
    after = 0.0
    for _ in range(2):
        released = _rising(time, plot["v(rst_n)"], half, after=after)
        start = _falling(time, plot["v(cal_rst)"], half, after=released)
        stop = _rising(time, plot["v(cal_sample)"], half, after=start)
        if not 60 * CLOCK_PERIOD < stop - start < 70 * CLOCK_PERIOD:
            raise measure.MeasureError(f"trial 1 window after {released:.6g} s is {(stop - start) * 1e6:.3g} us long")
        edges = [start - CLOCK_PERIOD / 5, stop + CLOCK_PERIOD / 5]
        first, last = np.interp(edges, time, held)
        discharge.append(float(first - last))
        releases.append(released)
        after = stop
    if not discharge[1] > 0.05:
        raise measure.MeasureError(f"C_cal discharged only {discharge[1] * 1e3:.3g} mV in the warm repeat's trial 1")
    finished = _rising(time, plot["v(done)"], half, after=releases[0])
    if finished > releases[1]:
        raise measure.MeasureError("the search after the rest state had not finished before the repeat")
    code_time = finished + 2 * CLOCK_PERIOD
    code = _code(plot, code_time, half)
    return {"trial1_charge_error_pct": (discharge[0] / discharge[1] - 1) * 100,
            "trial1_discharge_mv": discharge[0] * 1e3, "warm_discharge_mv": discharge[1] * 1e3,
            "pulse_us": (releases[0] - woken) * 1e6, "code": code,
            "cycles": (finished - releases[0]) / CLOCK_PERIOD}


def _no_transient_fallback(folder, what):
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"no simulator log to show how {what} was solved: {error.strerror}") from None
    if "Transient op started" in log:
        raise measure.MeasureError(f"{what} came from ngspice's transient fallback")


def _logic_in_step(folder):
    """The logic must never have been sent back in time nor handed an event from its past."""
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"no simulator log to show how the co-simulation ran: {error.strerror}") from None
    for line in log.splitlines():
        if any(message in line.lower() for message in OUT_OF_STEP):
            raise measure.MeasureError(f"the co-simulation ran out of step with the solver: {line.strip()}")


def _falling(time, values, level, after=0.0):
    return _rising(time, -values, -level, after)


def _trial_errors(plot, released, half):
    """Replica tail error as trial 2's settle ends, and the charge error of trials 2 and 3.

    Trials 2 and 3 step the code by 8 and 4 LSB. Each trial's window is read from the logic's own
    lines: it opens when cal_rst falls after the trim bit rises, the chop rises at its middle, and it
    closes when cal_sample rises. The charge error is the mean of I/I_final - 1 over the window, with
    I_final the mean tail current over the window's last 10 us. The replica's own switching kicks the
    tail for well under 1 us at the chop and at the window's end; those microseconds are left out, so
    the figure is the bias chain's settling alone.
    """
    time, tail = plot.scale, plot["replica_tail"]
    figures = {}
    for bit, name in ((3, "trial2"), (2, "trial3")):
        step = _rising(time, plot[f"v(trim{bit})"], half, after=released)
        start = _falling(time, plot["v(cal_rst)"], half, after=step)
        chop = _rising(time, plot["v(chop)"], half, after=start)
        stop = _rising(time, plot["v(cal_sample)"], half, after=start)
        if not start < chop < stop or stop - start < 20 * CLOCK_PERIOD:
            raise measure.MeasureError(f"trial window of trim{bit} not found: {start:.6g} to {stop:.6g} s, chop {chop:.6g} s")
        grid = np.linspace(start, stop, 6401)
        current = np.interp(grid, time, tail)
        last = (grid >= stop - 11 * CLOCK_PERIOD) & (grid < stop - CLOCK_PERIOD)
        final = float(np.mean(current[last]))
        quiet = (np.abs(grid - chop) > CLOCK_PERIOD) & (grid < stop - CLOCK_PERIOD)
        figures[f"{name}_charge_error_pct"] = float(np.mean(current[quiet] / final - 1) * 100)
        if bit == 3:
            # The tail as the settle ends, taken over the half period before cal_rst falls, ahead of its kick.
            before = np.linspace(start - CLOCK_PERIOD / 2, start - CLOCK_PERIOD / 20, 201)
            figures["settle_error_pct"] = (float(np.mean(np.interp(before, time, tail))) / final - 1) * 100
    figures["charge_error_pct"] = measure.largest_magnitude(
        [figures["trial2_charge_error_pct"], figures["trial3_charge_error_pct"]])
    return figures


def ac_response(folder):
    plot = raw.read_one(folder / "ac.raw", "AC")
    frequency, transfer = differential_ac(plot, "v(outp)", "v(outn)")
    gain, phase = measure.gain_at(frequency, transfer, 100.0)
    if abs(phase) > 90:
        raise measure.MeasureError(f"the output is inverted at 100 Hz (phase {phase:.1f} deg)")
    corner = measure.corner_from_ac(frequency, transfer)
    return {"gain_100hz_db": gain, "phase_100hz_deg": phase, "f3db_hz": corner.f3db_hz}


def supply_shift(folder):
    corners = {}
    for label in ("low", "mid", "high"):
        plot = raw.read_one(folder / f"ac_{label}.raw", "AC")
        corners[label] = measure.corner_from_ac(*differential_ac(plot, "v(outp)", "v(outn)")).f3db_hz
    shift = measure.largest_shift_pct(corners["mid"], [corners["low"], corners["high"]])
    return {"f3db_low_hz": corners["low"], "f3db_mid_hz": corners["mid"], "f3db_high_hz": corners["high"],
            "shift_pct": shift}


def thd(folder):
    plot = raw.read_one(folder / "thd.raw", "Transient")
    output = plot["v(outp)"] - plot["v(outn)"]
    amplitudes = measure.harmonics(plot.scale, output, 1000.0, count=9, periods=4)
    return {"thd_dbc": measure.thd_db(amplitudes), "fundamental_mv": amplitudes[0] * 1e3}


def cmfb_loop(folder):
    figures = {}
    for loop in LOOPS:
        voltage = raw.read_one(folder / f"{loop}_v.raw", "AC")
        current = raw.read_one(folder / f"{loop}_i.raw", "AC")
        # Probe source from the return side y to the loop input x; the current run injects 1 A into x.
        tv = -voltage[f"v(y_{loop})"] / voltage[f"v(x_{loop})"]
        through = current[f"i(vprobe_{loop})"]
        ti = through / (1 - through)
        unity, margin = measure.phase_margin(np.real(voltage.scale), measure.loop_gain(tv, ti))
        figures[f"pm_{loop}_deg"] = margin
        figures[f"ugf_{loop}_hz"] = unity
    return figures


def node_cap(folder):
    capacitance = {}
    for node in ("c2", "ccal"):
        plot = raw.read_one(folder / f"{node}.raw", "AC")
        capacitance[node] = measure.node_capacitance(plot.scale, plot["probe"])
    return {"c2_pf": capacitance["c2"] * 1e12, "ccal_pf": capacitance["ccal"] * 1e12,
            "ratio_pct": (capacitance["ccal"] / capacitance["c2"] - 1) * 100}


def startup(folder):
    plot = raw.read_one(folder / "startup.raw", "Transient")
    time = plot.scale
    currents = {name: plot[name] for name in ("iref", "tail", "replica")}
    settle = measure.slowest(measure.settle_time(time, values, 0.1) for values in currents.values())
    ready = measure.slowest(measure.settle_time(time, values, 1e-3) for values in currents.values())
    return {"settle_us": settle * 1e6, "ready_us": ready * 1e6, "iref_na": float(currents["iref"][-1]) * 1e9,
            "tail_na": float(currents["tail"][-1]) * 1e9, "replica_tail_na": float(currents["replica"][-1]) * 1e9}


WINDOW = 64 * CLOCK_PERIOD
STEP = 0.01
SMALL_STEP = 0.0005
COMPRESSION = 0.0074  # tanh loss at the 10 mV step that the bench reference takes off


def _window(plot, half, after=0.0):
    """Opening and closing of a trial in a replica bench, from its control lines."""
    time = plot.scale
    start = _falling(time, plot["v(rst)"], half, after)
    stop = _rising(time, plot["v(smp)"], half, after=start)
    if abs(stop - start - WINDOW) > 0.1 * CLOCK_PERIOD:
        raise measure.MeasureError(f"the window lasts {(stop - start) * 1e6:.4g} us, not 64 us")
    return start, stop


def replica_window(folder):
    half = _supply() / 2
    plain = raw.read_one(folder / "decay.raw", "Transient")
    chopped = raw.read_one(folder / "chop.raw", "Transient")
    start, stop = _window(plain, half)
    chop = _rising(chopped.scale, chopped["v(ch)"], half, after=start)
    # The precharge switches kick C_cal as they open, and the hold switches as they close, so the
    # droop is read from 0.5 us into the window to 0.1 us before its end.
    plain_difference = plain["v(capp)"] - plain["v(capn)"]
    chopped_difference = chopped["v(capp)"] - chopped["v(capn)"]
    first, last = start + 0.5 * CLOCK_PERIOD, stop - 0.1 * CLOCK_PERIOD
    return {"decay_pct": measure.window_droop_pct(plain.scale, plain_difference, first, last),
            "chop_step_mv": measure.chop_step_mv(plain.scale, plain_difference, chopped.scale, chopped_difference,
                                                 first, chop, last)}


def balance(folder):
    """The 10 mV trial's discharge against the small-signal rate of the +-0.5 mV trials, scaled to 10 mV.

    The discharge runs from the precharged level to the held one, so the switches' kicks count as
    they do at the comparator. Each small trial's rate is fitted over its first half, away from its
    opening and its chop. Half their difference leaves out what does not follow the step's sign,
    the replica's droop on the precharged 236 mV above all, which is 1 % of a 0.5 mV trial.
    """
    half = _supply() / 2
    plot = raw.read_one(folder / "balance.raw", "Transient")
    time = plot.scale
    difference = plot["v(capp)"] - plot["v(capn)"]
    start, stop = _window(plot, half)
    small_start, small_stop = _window(plot, half, after=stop + CLOCK_PERIOD)
    back_start, _ = _window(plot, half, after=small_stop + CLOCK_PERIOD)
    precharged = float(np.interp(start - 0.1 * CLOCK_PERIOD, time, difference))
    held = float(np.interp(stop - 0.1 * CLOCK_PERIOD, time, difference))
    rates = [measure.discharge_rate(time, difference, first + 2 * CLOCK_PERIOD, first + 30 * CLOCK_PERIOD)
             for first in (small_start, back_start)]
    rate = (rates[0] - rates[1]) / 2
    ratio = measure.balance_ratio(precharged - held, rate, STEP / SMALL_STEP, WINDOW)
    return {"discharge_mv": (precharged - held) * 1e3, "small_signal_mv": -rate * STEP / SMALL_STEP * WINDOW * 1e3,
            "ratio": ratio, "balance_error_pct": 100 * (ratio / (1 - COMPRESSION) - 1)}


# POWER-DOWN
BIAS_RUNNING = 10e-9  # a unit tail below this after a wake means the core did not start


def _wake(time, tail, released):
    """Times after the release of pd at which the unit tail enters 10 % and 0.1 % of its final value for good."""
    after = time >= released
    time, tail = time[after], tail[after]
    final = float(np.mean(tail[time >= time[-1] - 0.05 * (time[-1] - time[0])]))
    if final < BIAS_RUNNING:
        # A core that never starts has no final value to settle to. Both times are then at least the record
        # after the release, which is longer than either limit, so the rows fail with a figure instead of none.
        record_us = (time[-1] - released) * 1e6
        print(f"the unit tail ends at {final * 1e9:.3g} nA, so the core did not start; both wake times are "
              f"given as the {record_us:.4g} us of record after the release", file=sys.stderr)
        return {"wake_settle_us": record_us, "wake_ready_us": record_us, "wake_tail_na": final * 1e9}
    return {"wake_settle_us": (measure.settle_time(time, tail, 0.1) - released) * 1e6,
            "wake_ready_us": (measure.settle_time(time, tail, 1e-3) - released) * 1e6,
            "wake_tail_na": final * 1e9}


def _step_corner(plot, start, stop):
    """Corner of the first differential input step between start and stop, read from 10 us before it to stop,
    and the time of the step."""
    time = plot.scale
    inside = (time >= start) & (time <= stop)
    stimulus = (plot["v(inp)"] - plot["v(inn)"])[inside]
    output = (plot["v(outp)"] - plot["v(outn)"])[inside]
    time = time[inside]
    moved = np.nonzero(np.abs(stimulus - stimulus[0]) > 0.1 * STEP_MIN)[0]
    if len(moved) == 0:
        raise measure.MeasureError(f"no input step between {start:.6g} and {stop:.6g} s")
    window = time >= time[moved[0]] - 10e-6
    response = measure.corner_from_step(time[window], stimulus[window], output[window])
    if response.dc_gain <= 0:
        raise measure.MeasureError(f"the output steps against the input (gain {response.dc_gain:.3g})")
    return response, float(time[moved[0]])


def pd_wake(folder):
    """Wake of the bias after a short pd, and the step corner before pd against the one after ready."""
    plot = raw.read_one(folder / "pd_wake.raw", "Transient")
    time, half = plot.scale, _supply() / 2
    asserted = _rising(time, plot["v(pd)"], half)
    released = _falling(time, plot["v(pd)"], half, after=asserted)
    before, _ = _step_corner(plot, time[0], asserted)
    after, stepped = _step_corner(plot, released, time[-1])
    if stepped < released + READY - CLOCK_PERIOD:
        raise measure.MeasureError(f"the step after the wake comes {(stepped - released) * 1e6:.4g} us after pd falls, before ready")
    return _wake(time, plot["tail"], released) | {
        "f3db_before_hz": before.f3db_hz, "f3db_after_hz": after.f3db_hz,
        "corner_shift_pct": (after.f3db_hz / before.f3db_hz - 1) * 100}


def pd_wake_long(folder):
    """Wake of the bias from the rest state with the start-up sense node preset high."""
    plot = raw.read_one(folder / "pd_wake_long.raw", "Transient")
    time, half = plot.scale, _supply() / 2
    released = _falling(time, plot["v(pd)"], half, after=_rising(time, plot["v(pd)"], half))
    return _wake(time, plot["tail"], released)


# tb/fold_rule.sp names each string by its block and its bottom finger
FOLD_GROUPS = {"sinks": r"_xm(b1|b3|b6|s\d)[a-z]*$", "cmc_fingers": r"_xmc\d[a-z]*$", "cascodes": r"_xm(b2|k\d)[a-z]*$",
               "weak_diode": r"_xmn\d[a-z]*$", "booster_mirrors": r"_xbm\d[a-z]*$", "cmfb": r"^r_cm[abr]_"}


def fold_rule(folder):
    """Smallest current over own V_GS = 0 current, by device group and overall."""
    plot = raw.read_one(folder / "fold_rule.raw", "")
    bare = [re.sub(r"^[vi]\((.*)\)$", r"\1", name.lower()) for name in plot.names]
    ratios = {name: float(np.abs(plot.data[0, column])) for column, name in enumerate(bare) if name.startswith("r_")}
    if not ratios:
        raise measure.MeasureError("fold_rule.raw holds no ratio")
    figures = {}
    for group, pattern in FOLD_GROUPS.items():
        members = [value for name, value in ratios.items() if re.search(pattern, name.lower())]
        if not members:
            raise measure.MeasureError(f"no string of the group {group}")
        figures[f"{group}_min"] = min(members)
    figures["min_ratio"] = min(ratios.values())
    return figures


BENCHES = {"calibrate": calibrate, "fold_rule": fold_rule, "ac_response": ac_response, "supply_shift": supply_shift, "thd": thd,
           "cmfb_loop": cmfb_loop, "node_cap": node_cap,
           "startup": startup, "corner_match": corner_match, "recalibrate": recalibrate,
           "replica_window": replica_window, "balance": balance, "pd_wake": pd_wake, "pd_wake_long": pd_wake_long}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m lpf.post BENCH [FOLDER], BENCH one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (raw.RawError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"post {argv[0]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
