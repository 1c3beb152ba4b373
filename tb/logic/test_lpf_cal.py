import logging
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange

PERIOD_NS = 1000
RELEASE_DELAY_NS = 5          # rst_n moves 5 ns after a falling clk edge, as in tb/calibrate.sp
RESET_PULSE_NS = 250_000      # minimum rst_n pulse of the datasheet
DECISION_NS = 50              # comparator latch delay after comp_clk rises
RESET_CODE = 0b10000
SYNC_CYCLES = 2
SETTLE_CYCLES = (4, 22, 16, 12, 12)
INTEGRATE_CYCLES = 64
COMPARE_CYCLES = 2
MAX_CYCLES_TO_DONE = 400
SEARCH_LIMIT_CYCLES = 1000
HOLD_CYCLES = 500
READY_CYCLES = 250            # bias wake count of lpf_cal after pd falls
PD_CYCLES = 120
TARGET_OFFSET = 0.005         # a third of the smallest gm step between codes
BOUNDARY_MARGIN = 0.0005
SEED = 7

log = logging.getLogger("cocotb.lpf_cal")

OUTPUTS = ("trim", "cal_en", "cal_rst", "chop", "sample", "comp_clk", "done", "pd", "ready")
PHASE_SIGNALS = ("cal_rst", "chop", "sample", "comp_clk")
RESET_OUTPUTS = {"trim": f"{RESET_CODE:05b}", "cal_en": "1", "cal_rst": "1", "chop": "0",
                 "sample": "0", "comp_clk": "0", "done": "0", "pd": "0", "ready": "0"}

# Labels of the phase outputs (cal_rst, chop, sample, comp_clk) in one clock cycle
PHASE_LABELS = {
    ("1", "0", "0", "0"): "r",    # C_cal precharged while the trim settles
    ("0", "0", "0", "0"): "i",    # integrate, first half
    ("0", "1", "0", "0"): "c",    # integrate, chopped half
    ("0", "0", "1", "0"): "s",    # compare, replica held
    ("0", "0", "1", "1"): "k",    # compare, comparator clocked
}

# REPLICA GM TABLE
# The ideal trim law of the bias resistor, R = R0 + code * R_lsb with R0 = 36 R_lsb, and not a
# circuit figure. gm is normalised to gm_nom at R_nom, the resistor at the reset code.
R0_LSB = 36
R_NOM_LSB = R0_LSB + RESET_CODE
GM_NOM = 1.0
GM_TABLE = tuple(GM_NOM * R_NOM_LSB / (R0_LSB + code) for code in range(32))

# Upper code of each bit boundary: 0/1, 1/2, 3/4, 7/8, 15/16, 23/24, 27/28, 29/30, 30/31
BOUNDARIES = (1, 2, 4, 8, 16, 24, 28, 30, 31)


def expected_code(target):
    return max((code for code, gm in enumerate(GM_TABLE) if gm >= target), default=0)


def target_for(code):
    target = GM_TABLE[code] * (1 - TARGET_OFFSET)
    assert expected_code(target) == code
    return target


def trial_codes(target):
    code, codes = RESET_CODE, []
    for bit in range(4, -1, -1):
        codes.append(code)
        if GM_TABLE[code] < target:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    assert code == expected_code(target)
    return codes


def snapshot(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS}


def check_outputs(found, wanted, when):
    wrong = {name: value for name, value in found.items() if value != wanted[name]}
    assert not wrong, f"{when}: {wrong}, expected {[wanted[name] for name in wrong]}"


def check_code(dut, wanted):
    found = dut.trim.value.to_unsigned()
    assert found == wanted, f"final trim {found:05b} ({found}), expected {wanted:05b} ({wanted})"


def run_lengths(labels):
    runs = []
    for label in labels:
        if runs and runs[-1][0] == label:
            runs[-1][1] += 1
        else:
            runs.append([label, 1])
    return " ".join(f"{label}{count}" for label, count in runs)


# ANALOG SIDE
class Comparator:
    """Latched comparator on C_cal: comp = 1 when the replica gm at the applied trim is below target."""

    def __init__(self, dut, target):
        self.dut = dut
        self.target = target
        self.decisions = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await RisingEdge(self.dut.comp_clk)
            trim = self.dut.trim.value.to_unsigned()
            decision = int(GM_TABLE[trim] < self.target)
            self.decisions.append((trim, decision))
            await Timer(DECISION_NS, "ns")
            self.dut.comp.value = decision

    def stop(self):
        self.task.cancel()


# RESET AND SEARCH
async def power_up(dut, target):
    dut.rst_n.value = 0
    dut.comp.value = 0
    dut.pd_req.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
    comparator = Comparator(dut, target)
    await release_reset(dut, get_sim_time("ns"))
    return comparator


async def assert_reset(dut):
    await FallingEdge(dut.clk)
    await Timer(RELEASE_DELAY_NS, "ns")
    dut.rst_n.value = 0
    return get_sim_time("ns")


async def release_reset(dut, asserted_ns):
    while get_sim_time("ns") + RELEASE_DELAY_NS - asserted_ns < RESET_PULSE_NS:
        await FallingEdge(dut.clk)
    await Timer(RELEASE_DELAY_NS, "ns")
    held = snapshot(dut)
    dut.rst_n.value = 1
    return held


async def reset_pulse(dut, comparator, code, where):
    """A minimum rst_n pulse with the outputs checked at both ends; the comparator then aims at code."""
    asserted_ns = await assert_reset(dut)
    await Timer(1, "ns")
    check_outputs(snapshot(dut), RESET_OUTPUTS, f"1 ns after rst_n fell{where}")
    comparator.target = target_for(code)
    comparator.decisions.clear()
    held = await release_reset(dut, asserted_ns)
    check_outputs(held, RESET_OUTPUTS, f"at the end of the rst_n pulse{where}")
    return asserted_ns


async def wait_done(dut):
    for edges in range(1, SEARCH_LIMIT_CYCLES + 1):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.done.value == 1:
            done_ns = get_sim_time("ns")
            await Timer(1, "ns")
            return edges, done_ns
    raise AssertionError(f"done not asserted within {SEARCH_LIMIT_CYCLES} cycles of rst_n release")


async def search(dut, target):
    comparator = await power_up(dut, target)
    await wait_done(dut)
    return comparator


# FINAL CODE
@cocotb.test()
@cocotb.parametrize(code=(0, 31))
async def test_end_code(dut, code):
    await search(dut, target_for(code))
    check_code(dut, code)


@cocotb.test()
@cocotb.parametrize(upper=BOUNDARIES, side=("below", "above"))
async def test_bit_boundary(dut, upper, side):
    scale = 1 - BOUNDARY_MARGIN if side == "below" else 1 + BOUNDARY_MARGIN
    target = GM_TABLE[upper] * scale
    wanted = upper if side == "below" else upper - 1
    assert expected_code(target) == wanted
    await search(dut, target)
    check_code(dut, wanted)


# RESET
@cocotb.test()
async def test_recalibration(dut):
    comparator = await search(dut, target_for(11))
    check_code(dut, 11)
    await ClockCycles(dut.clk, 20)

    asserted_ns = await reset_pulse(dut, comparator, 22, "")
    pulse_ns = get_sim_time("ns") - asserted_ns
    assert pulse_ns == RESET_PULSE_NS, f"rst_n pulse {pulse_ns} ns"

    edges, _ = await wait_done(dut)
    assert comparator.decisions, "no comparison after the rst_n pulse"
    first = comparator.decisions[0][0]
    assert first == RESET_CODE, f"search restarted from {first:05b}"
    assert edges <= MAX_CYCLES_TO_DONE, f"{edges} cycles from rst_n release to done"
    check_code(dut, 22)


@cocotb.test()
async def test_reset_mid_search(dut):
    target = target_for(9)
    comparator = await power_up(dut, target)
    for _ in range(2):
        await RisingEdge(dut.comp_clk)
    await RisingEdge(dut.chop)
    await ClockCycles(dut.clk, 5)

    # The bench must hit trial 3 with the window running, or the reset values would prove little.
    await FallingEdge(dut.clk)
    await Timer(RELEASE_DELAY_NS, "ns")
    before = snapshot(dut)
    trial_three = f"{trial_codes(target)[2]:05b}"
    assert before["chop"] == "1" and before["trim"] == trial_three, f"not inside trial 3: {before}"
    dut.rst_n.value = 0
    asserted_ns = get_sim_time("ns")
    await Timer(1, "ns")
    check_outputs(snapshot(dut), RESET_OUTPUTS, "1 ns after rst_n fell in trial 3")

    comparator.target = target_for(22)
    comparator.decisions.clear()
    await ClockCycles(dut.clk, 10)
    await Timer(1, "ns")
    check_outputs(snapshot(dut), RESET_OUTPUTS, "10 cycles into the rst_n pulse")
    held = await release_reset(dut, asserted_ns)
    check_outputs(held, RESET_OUTPUTS, "at the end of the rst_n pulse")

    await wait_done(dut)
    assert comparator.decisions[0][0] == RESET_CODE, f"search restarted from {comparator.decisions[0][0]:05b}"
    check_code(dut, 22)


# TIMING
@cocotb.test()
async def test_cycles_to_done(dut):
    await power_up(dut, target_for(13))
    released_ns = get_sim_time("ns")
    edges, done_ns = await wait_done(dut)
    log.info("cycles from rst_n release to done: %d clock edges, %.3f us",
                    edges, (done_ns - released_ns) / 1000)
    assert edges <= MAX_CYCLES_TO_DONE, f"{edges} cycles from rst_n release to done"
    check_code(dut, 13)


@cocotb.test()
async def test_hold_after_done(dut):
    comparator = await search(dut, target_for(19))
    check_code(dut, 19)
    comparator.stop()
    held = {"trim": f"{19:05b}", "cal_en": "0", "cal_rst": "0", "chop": "0",
            "sample": "0", "comp_clk": "0", "done": "1", "pd": "0", "ready": "1"}
    generator = random.Random(SEED)
    toggles = 0

    async def toggle():
        nonlocal toggles
        while True:
            await Timer(generator.randint(1, 2 * PERIOD_NS - 1), "ns")
            dut.comp.value = 1 - int(dut.comp.value)
            toggles += 1

    cocotb.start_soon(toggle())
    for cycle in range(1, HOLD_CYCLES + 1):
        await RisingEdge(dut.clk)
        await ReadOnly()
        check_outputs(snapshot(dut), held, f"cycle {cycle} after done")
    assert toggles > HOLD_CYCLES // 2, f"comp toggled only {toggles} times"


@cocotb.test()
async def test_trial_phases(dut):
    target = target_for(21)
    codes = trial_codes(target)
    await power_up(dut, target)
    released_ns = get_sim_time("ns")
    labels, trims = [], []
    changes = {name: [] for name in PHASE_SIGNALS}

    async def sample_cycles():
        while True:
            await FallingEdge(dut.clk)
            phase = tuple(str(getattr(dut, name).value) for name in PHASE_SIGNALS)
            labels.append("d" if dut.done.value == 1 and phase == ("0",) * 4 else PHASE_LABELS.get(phase, "?"))
            trims.append(str(dut.trim.value))

    async def watch(name):
        signal = getattr(dut, name)
        while True:
            await ValueChange(signal)
            changes[name].append((get_sim_time("ns"), str(signal.value)))

    cocotb.start_soon(sample_cycles())
    for name in PHASE_SIGNALS:
        cocotb.start_soon(watch(name))
    await wait_done(dut)
    await ClockCycles(dut.clk, 2)

    # Cycle by cycle
    # The first edge after release only moves the reset synchroniser, and trial 1 starts at the second.
    trials = ["r" * settle + "i" * (INTEGRATE_CYCLES // 2) + "c" * (INTEGRATE_CYCLES // 2)
              + "s" * (COMPARE_CYCLES - 1) + "k" for settle in SETTLE_CYCLES]
    wanted = "r" * (SYNC_CYCLES - 1) + "".join(trials) + "d"
    found = "".join(labels[:len(wanted)])
    assert found == wanted, f"phases {run_lengths(found)}, expected {run_lengths(wanted)}"
    start = SYNC_CYCLES - 1
    for number, (trial, code) in enumerate(zip(trials, codes), 1):
        applied = set(trims[start:start + len(trial)])
        assert applied == {f"{code:05b}"}, f"trial {number} applied {sorted(applied)}, expected {code:05b}"
        start += len(trial)

    # Edge times
    def times(name, value):
        return [time for time, level in changes[name] if level == value]

    first_edge_ns = released_ns + PERIOD_NS // 2 - RELEASE_DELAY_NS
    trial_starts = [first_edge_ns + (SYNC_CYCLES - 1) * PERIOD_NS] + times("cal_rst", "1")
    rows = {
        "cal_rst falls": times("cal_rst", "0"), "chop rises": times("chop", "1"), "chop falls": times("chop", "0"),
        "sample rises": times("sample", "1"), "sample falls": times("sample", "0"),
        "comp_clk rises": times("comp_clk", "1"), "comp_clk falls": times("comp_clk", "0"),
    }
    for what, found_times in [("trial starts", trial_starts), *rows.items()]:
        assert len(found_times) == len(SETTLE_CYCLES), f"{what} {len(found_times)} times"
    for number, settle in enumerate(SETTLE_CYCLES):
        integrate_ns = rows["cal_rst falls"][number]
        measured = {
            "settle": (integrate_ns - trial_starts[number], settle),
            "chop delay": (rows["chop rises"][number] - integrate_ns, INTEGRATE_CYCLES // 2),
            "window": (rows["sample rises"][number] - integrate_ns, INTEGRATE_CYCLES),
            "chop end": (rows["chop falls"][number] - integrate_ns, INTEGRATE_CYCLES),
            "compare": (rows["sample falls"][number] - rows["sample rises"][number], COMPARE_CYCLES),
            "comp_clk": (rows["comp_clk falls"][number] - rows["comp_clk rises"][number], 1),
            "comp_clk end": (rows["sample falls"][number] - rows["comp_clk falls"][number], 0),
        }
        log.info("trial %d: %s", number + 1,
                        ", ".join(f"{what} {span / PERIOD_NS:g}" for what, (span, _) in measured.items()))
        wrong = {what: span / PERIOD_NS for what, (span, cycles) in measured.items() if span != cycles * PERIOD_NS}
        assert not wrong, f"trial {number + 1}: {wrong} clock periods"


# POWER-DOWN
def powered_down(code, done):
    return {"trim": f"{code:05b}", "cal_en": "0", "cal_rst": "0", "chop": "0", "sample": "0",
            "comp_clk": "0", "done": done, "pd": "1", "ready": "0"}


async def request_power_down(dut, level):
    """Moves pd_req away from the clock edges and returns the cycles until pd follows."""
    await FallingEdge(dut.clk)
    await Timer(PERIOD_NS // 3, "ns")
    dut.pd_req.value = level
    for cycles in range(1, SYNC_CYCLES + 2):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.pd.value == level:
            return cycles
    raise AssertionError(f"pd did not follow pd_req = {level} within {SYNC_CYCLES + 1} cycles")


async def cycles_to_ready(dut, limit):
    for cycles in range(1, limit + 1):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.ready.value == 1:
            return cycles
    raise AssertionError(f"ready not raised within {limit} cycles")


@cocotb.test()
async def test_power_down_after_done(dut):
    comparator = await search(dut, target_for(19))
    check_code(dut, 19)
    await ReadOnly()
    assert dut.ready.value == 1, "ready not raised with done"
    await ClockCycles(dut.clk, 10)
    comparator.decisions.clear()

    cycles = await request_power_down(dut, 1)
    assert cycles == SYNC_CYCLES, f"pd followed pd_req after {cycles} cycles"
    check_outputs(snapshot(dut), powered_down(19, "1"), "as pd rose")
    for cycle in range(1, PD_CYCLES + 1):
        await RisingEdge(dut.clk)
        await ReadOnly()
        check_outputs(snapshot(dut), powered_down(19, "1"), f"cycle {cycle} of pd")

    await request_power_down(dut, 0)
    awake = {"trim": f"{19:05b}", "cal_en": "0", "cal_rst": "0", "chop": "0", "sample": "0",
             "comp_clk": "0", "done": "1", "pd": "0", "ready": "0"}
    check_outputs(snapshot(dut), awake, "as pd fell")
    cycles = await cycles_to_ready(dut, 2 * READY_CYCLES)
    log.info("ready rose %d cycles after pd fell", cycles)
    assert cycles == READY_CYCLES, f"ready rose {cycles} cycles after pd fell"
    awake["ready"] = "1"
    check_outputs(snapshot(dut), awake, "as ready rose")
    assert not comparator.decisions, f"comparisons after pd: {comparator.decisions}"


@cocotb.test()
async def test_power_down_mid_search(dut):
    target = target_for(9)
    comparator = await power_up(dut, target)
    for _ in range(2):
        await RisingEdge(dut.comp_clk)
    await RisingEdge(dut.chop)
    await ClockCycles(dut.clk, 5)
    assert dut.done.value == 0 and dut.chop.value == 1, "not inside trial 3"

    await request_power_down(dut, 1)
    check_outputs(snapshot(dut), powered_down(RESET_CODE, "0"), "as pd rose in trial 3")
    comparator.target = target_for(22)
    comparator.decisions.clear()
    await ClockCycles(dut.clk, PD_CYCLES)
    await ReadOnly()
    check_outputs(snapshot(dut), powered_down(RESET_CODE, "0"), f"{PD_CYCLES} cycles into pd")

    # The search waits for the wake count, with C_cal precharged and the replica enabled.
    await request_power_down(dut, 0)
    waking = dict(RESET_OUTPUTS)
    for cycle in range(1, READY_CYCLES):
        await RisingEdge(dut.clk)
        await ReadOnly()
        check_outputs(snapshot(dut), waking, f"cycle {cycle} of the wake")
    await wait_done(dut)
    assert comparator.decisions[0][0] == RESET_CODE, f"search restarted from {comparator.decisions[0][0]:05b}"
    assert len(comparator.decisions) == 5, f"{len(comparator.decisions)} comparisons after the wake"
    check_code(dut, 22)
    await ReadOnly()
    assert dut.ready.value == 1, "ready not raised with done"


@cocotb.test()
async def test_reset_during_power_down(dut):
    comparator = await search(dut, target_for(6))
    check_code(dut, 6)
    await request_power_down(dut, 1)
    await ClockCycles(dut.clk, 20)

    # The macro is powered through reset, so that its bias has settled when rst_n is released.
    await reset_pulse(dut, comparator, 27, " in pd")

    # pd_req is still high, so pd follows it again once reset is over, and the search waits.
    for cycles in range(1, 2 * SYNC_CYCLES + 1):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if dut.pd.value == 1:
            break
    log.info("pd rose %d cycles after rst_n release with pd_req high", cycles)
    check_outputs(snapshot(dut), powered_down(RESET_CODE, "0"), "as pd rose after release")
    await ClockCycles(dut.clk, PD_CYCLES)
    assert not comparator.decisions, "the search ran in pd"

    await request_power_down(dut, 0)
    edges, _ = await wait_done(dut)
    assert edges > READY_CYCLES, f"done {edges} cycles after pd fell, inside the wake count"
    assert comparator.decisions[0][0] == RESET_CODE, f"search restarted from {comparator.decisions[0][0]:05b}"
    check_code(dut, 27)
