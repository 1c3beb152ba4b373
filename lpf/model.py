"""The Verilog-A model of the filter, with its parameters fitted from block runs at one corner."""

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lpf import cost, kit, measure, post, raw

ROOT = Path(__file__).resolve().parent.parent
CODES = tuple(range(32))
TEMPERATURES = (0, 27, 70)
UNCALIBRATED_CODE = 16
STEP_V = 0.010        # cal_stepp - cal_stepn
WINDOW_S = 64e-6
REFERENCE_V = 0.2364  # cal_refp - cal_refn
TARGET_HZ = 10e3
SWEEP_V = 0.05        # linear-range sweep, each way
SWEEP_STEP_V = 0.0025
OUTPUT_DRIVE_V = 0.05
GRAY = tuple(code ^ (code >> 1) for code in CODES)
RAMP = (0.25, 0.5, 0.75)  # steps of a trim bit's buffer input between two codes
BIAS_DRIFT = 1e-3         # largest move of the bias current within one code
BIAS_SPREAD = 0.1         # largest departure of I_ref (36 + code) from its median
WORKERS = 3


class ModelError(RuntimeError):
    """A block result is missing or does not give a parameter."""


@dataclasses.dataclass
class Blocks:
    """Model parameters at one temperature: arrays over the codes, capacitances per side."""
    temp: float
    gm: np.ndarray          # unit pair, calibration path off
    vl: np.ndarray          # tanh range of the unit pair
    g1: np.ndarray          # stage A output conductance
    g2: np.ndarray          # stage B output conductance
    replica_current: np.ndarray  # six unit pairs at the calibration step, calibration path on
    c1: float = math.nan
    c2: float = math.nan
    c_cal: float = math.nan


# FIT

def fit_tanh(vd, current):
    """gm and range of current = gm * vl * tanh(vd / vl), by least squares over the range."""
    vd, current = np.asarray(vd, float), np.asarray(current, float)
    if vd.ndim != 1 or vd.shape != current.shape or len(vd) < 5:
        raise ModelError("a linear-range sweep needs at least five points of drive and current")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise ModelError("a linear-range sweep holds values that are not finite")
    if vd.min() >= 0 or vd.max() <= 0:
        raise ModelError("a linear-range sweep must cross zero")

    def residual(vl):
        shape = np.tanh(vd / vl)
        scale = float(shape @ current / (shape @ shape))
        return float(np.sum((current - scale * shape) ** 2)), scale

    # Golden-section search on log(vl) between 5 mV and 1 V.
    low, high = math.log(0.005), math.log(1.0)
    ratio = (math.sqrt(5) - 1) / 2
    a = high - ratio * (high - low)
    b = low + ratio * (high - low)
    fa, fb = residual(math.exp(a))[0], residual(math.exp(b))[0]
    for _ in range(100):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = residual(math.exp(a))[0]
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = residual(math.exp(b))[0]
    vl = math.exp((low + high) / 2)
    if not 0.0051 < vl < 0.99:
        raise ModelError(f"the linear range fit ends at its bound ({vl * 1e3:.1f} mV)")
    error, scale = residual(vl)
    if scale <= 0:
        raise ModelError("the swept pair's current falls with its drive")
    if error > 1e-4 * float(np.sum(current ** 2)):
        raise ModelError("the swept current is not a tanh of the drive")
    return scale / vl, vl


def calibrated_code(blocks):
    """The code that the search keeps: the largest whose replica discharges C_cal by the reference."""
    discharge = blocks.replica_current * WINDOW_S / blocks.c_cal
    kept = [code for code in CODES if discharge[code] >= REFERENCE_V]
    return max(kept) if kept else 0


def quantization_table(blocks, corners, target_hz=TARGET_HZ):
    """Final corner error against the target over the trim range, for a part whose every gm is scaled.

    A part whose gm is s times the blocks' keeps code c for s from the reference over c's discharge
    up to the reference over c + 1's, and its corner is then about s times the model's corner at c.
    Rows are (code, lowest s, highest s, error at the lowest, error at the highest) in percent.
    """
    discharge = blocks.replica_current * WINDOW_S / blocks.c_cal
    rows = []
    for code in CODES:
        low = REFERENCE_V / discharge[code]
        # The top code's window is taken as wide as the one below it.
        high = REFERENCE_V / discharge[code + 1] if code + 1 < len(CODES) else low * discharge[code - 1] / discharge[code]
        rows.append((code, low, high, (low * corners[code] / target_hz - 1) * 100,
                     (high * corners[code] / target_hz - 1) * 100))
    return rows


def drift_pct(corners):
    """Largest excursion of the corner from its 27 C value, from a {temp: Hz} map."""
    if 27 not in corners or len(corners) < 2:
        raise ModelError("the drift needs the corner at 27 C and at another temperature")
    return max(abs(corners[temp] / corners[27] - 1) * 100 for temp in corners if temp != 27)


# BLOCK RUNS

def _header(text, temp):
    found = re.findall(r"^\.temp\s+\S+\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ModelError("the corner's header must hold exactly one .temp line")
    return re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp}", text, flags=re.MULTILINE)


BLOCKS = """\
.param vcm_level=0.35 ref_level=0.2364

vsup VDD 0 {vdd}
vgnd VSS 0 0

* SWEEP
* One DC sweep of index visits every point of the deck in turn, so that each point starts from the
* solution of the one before. A nested sweep would solve the first point of every code from scratch.
vindex index 0 0
{tables}

* CODE AND ENABLE THROUGH THE KIT BUFFERS, AS IN LPF
rt4 t4_drv trim4 1k
rt3 t3_drv trim3 1k
rt2 t2_drv trim2 1k
rt1 t1_drv trim1 1k
rt0 t0_drv trim0 1k
xbt0 tr0 trim0 VDD VSS sg13g2_buf_1
xbt1 tr1 trim1 VDD VSS sg13g2_buf_1
xbt2 tr2 trim2 VDD VSS sg13g2_buf_1
xbt3 tr3 trim3 VDD VSS sg13g2_buf_1
xbt4 tr4 trim4 VDD VSS sg13g2_buf_1
ven en_drv 0 {enable}
ren en_drv cal_en 1k
xben en cal_en VDD VSS sg13g2_buf_1
rrs rst VSS 1k
rch ch VSS 1k
rsm smp VSS 1k
rpd pd VSS 1k

* REFERENCES
vcm_src vcm_drv 0 {vcm_level}
rcm vcm_drv vcm 10k
vrefp refp_drv 0 {0.45 + ref_level / 2}
vrefn refn_drv 0 {0.45 - ref_level / 2}
rrefp refp_drv refp 1k
rrefn refn_drv refn 1k

* INPUTS
* Stage A's pairs sit at vcm. Stage B's pair and the replica take a differential drive around it.
vhold held 0 {vcm_level}
eintp intp held dif 0 0.5
eintn intn held dif 0 -0.5
estepp stepp held rdif 0 0.5
estepn stepn held rdif 0 -0.5

* OUTPUTS HELD
* Each stage's outputs sit at vcm with a differential drive, through an ammeter a side.
eouta_p a_p held odif 0 0.5
eouta_n a_n held odif 0 -0.5
vouta_p v1p a_p 0
vouta_n v1n a_n 0
eoutb_p b_p held odif 0 0.5
eoutb_n b_n held odif 0 -0.5
voutb_p outp b_p 0
voutb_n outn b_n 0

* BLOCKS
viref iref_core iref 0
xcore VDD VSS tr0 tr1 tr2 tr3 tr4 iref_core pd lpf_bias_core
xdist VDD VSS iref en pd t_in t_fb t_q t_int t_rep ib_a ib_b ib_rep ib_cma ib_cmb ib_cmr lpf_bias_dist
xa VDD VSS held held held held held held t_in t_fb t_q v1p v1n cma ib_a vcm pd lpf_stage_a
xb VDD VSS intp intn t_int outp outn cmb ib_b vcm pd lpf_stage_b
xcma VDD VSS v1p v1n vcm vcm cma ib_cma pd lpf_cmfb
xcmb VDD VSS outp outn vcm vcm cmb ib_cmb pd lpf_cmfb
{replica}
* The bias core has a second operating point at zero current. Every block run checks the core's output
* current at each point, so a point that falls back to a solution from scratch and settles there fails.
* gmin is stepped by a factor of 2 for the first point: 1526 against 3726 iterations at slow, 0 C.
.option itl2=500 gminfactor=2

.control
dc vindex 0 {last} 1
write {name}.raw {vectors}
rusage all >> rusage.txt
.endc
.end
"""

REPLICA_ON = """\
vrep_p capp 0 0.45
vrep_n capn 0 0.45
xrep VDD VSS stepp stepn refp refn t_rep rst ch smp capp capn cmr ib_rep en lpf_replica
xcmr VDD VSS capp capn refp refn cmr ib_cmr pd lpf_cmfb
"""

# While cal_en is low the replica and its CMFB are held by leakage alone. With them in, the filter's run
# at slow, 0 C had not ended after 11 CPU-minutes, against about a minute without them, so the filter's
# run leaves them out and ties the gated lines low in their place.
REPLICA_OFF = """\
vrep_tail t_rep 0 0
vrep_bias ib_rep 0 0
vrep_cmfb ib_cmr 0 0
"""

PAIR_DRIVE = tuple(round(step * SWEEP_STEP_V, 9) for step in range(-round(SWEEP_V / SWEEP_STEP_V), round(SWEEP_V / SWEEP_STEP_V) + 1))


@dataclasses.dataclass(frozen=True)
class Point:
    code: int           # -1 on the way between two codes
    trim: tuple         # drive of trim0 to trim4, as fractions of vdd
    dif: float = 0.0    # stage B's pair
    odif: float = 0.0   # both stages' held outputs
    rdif: float = 0.0   # the replica's step


def _bits(code):
    return tuple(float((code >> bit) & 1) for bit in range(5))


def sweep_path(segment):
    """The points of one block run: each code's segment of drives, the codes in Gray order.

    Every step between codes changes one trim bit, whose buffer input is ramped through RAMP. With the bit
    switched in one step a development run of the filter at slow, 27 C fell back to gmin stepping from
    scratch three times and took 12746 Newton iterations, against 7270 with the ramp. Every other segment
    is run backwards, so the drive never jumps.
    """
    points = []
    for position, code in enumerate(GRAY):
        drives = segment if position % 2 == 0 else segment[::-1]
        if points:
            last, new = points[-1].trim, _bits(code)
            for fraction in RAMP:
                trim = tuple(old + (bit - old) * fraction for old, bit in zip(last, new))
                points.append(Point(-1, trim, **drives[0]))
        points += [Point(code, _bits(code), **drive) for drive in drives]
    return points


def filter_path():
    """Stage B's pair over its range, with both stages' held outputs driven either way at zero drive."""
    middle = len(PAIR_DRIVE) // 2
    segment = ([{"dif": value} for value in PAIR_DRIVE[:middle + 1]]
               + [{"odif": -OUTPUT_DRIVE_V}, {"odif": OUTPUT_DRIVE_V}]
               + [{"dif": value} for value in PAIR_DRIVE[middle + 1:]])
    return sweep_path(segment)


def replica_path():
    return sweep_path([{"rdif": -STEP_V}, {"rdif": STEP_V}])


RUNS = {
    "filter": (filter_path, 0, REPLICA_OFF, "v(code) v(dif) v(odif) i(vouta_p) i(vouta_n) i(voutb_p) i(voutb_n) i(viref)"),
    "replica": (replica_path, 1, REPLICA_ON, "v(code) v(rdif) i(vrep_p) i(vrep_n) i(viref)"),
}


def _table(node, values, supply=False):
    """A source that gives node its value at each point of the sweep, as a fraction of vdd if supply."""
    if len(set(values)) == 1:
        value = f"{{vdd * {values[0]:.9g}}}" if supply else f"{values[0]:.9g}"
        return f"v{node} {node} 0 {value}"
    pairs = [f"{index},{value:.9g}" for index, value in enumerate(values)]
    rows = [", ".join(pairs[at:at + 10]) for at in range(0, len(pairs), 10)]
    return f"b{node} {node} 0 v = {'{vdd} * ' if supply else ''}pwl(v(index),\n+ " + ",\n+ ".join(rows) + ")"


def sweep_tables(points):
    lines = [_table("code", [point.code for point in points])]
    lines += [_table(f"t{bit}_drv", [point.trim[bit] for point in points], supply=True) for bit in range(4, -1, -1)]
    lines += [_table(name, [getattr(point, name) for point in points]) for name in ("dif", "odif", "rdif")]
    return "\n".join(lines)


NODES = """\
.include {root}/tb/unfolded.inc
.param vcm_level=0.35 ref_level=0.2364
.param inject_stage_a_v=0 inject_stage_a_i=0
.param inject_stage_b_v=0 inject_stage_b_i=0
.param inject_replica_v=0 inject_replica_i=0

vsup VDD 0 {{vdd}}
idrive_c1 0 v1p dc 0 ac 1
idrive_c2 0 outp dc 0 ac 0
idrive_ccal 0 capp dc 0 ac 1

* ngspice's counts run on without a reset, so they are written once, after the last run.
* C1 and C_cal are driven in one run, because the replica shares only bias lines with the filter.
* C2 takes a run of its own: through the stages' gm each filter node would move the other by about 1 %.
.ac lin 5 1meg 3meg
.control
run
write c1_ccal.raw v(v1p) v(capp)
alter idrive_c1 acmag=0
alter idrive_ccal acmag=0
alter idrive_c2 acmag=1
run
write c2.raw v(outp)
rusage all >> rusage.txt
.endc
.end
"""

WHOLE = """\
.include {root}/netlist/lpf_biquad.sp
.include {root}/netlist/lpf.sp
.include {root}/tb/idle.inc
.param supply_scale=1 vcm_level=0.35 ref_level=0.2364

vsup VDD 0 {{vdd}}
vinp inp_drv 0 dc {{vcm_level}} ac 0.5
vinn inn_drv 0 dc {{vcm_level}} ac -0.5

* As in the noise bench: the drawn core's leakage-defined nodes left the operating point singular at slow.
.option rshunt=1e15
.ac dec 100 10 100k
.control
{runs}.endc
.end
"""


def _deck(title, header, netlist, body):
    return f"* {title}\n{header}\n.include {netlist}\n.option method=gear\n{body}"


def blocks_deck(header, netlist, temp, name):
    make_path, enable, replica, vectors = RUNS[name]
    points = make_path()
    body = BLOCKS
    for key, value in (("{tables}", sweep_tables(points)), ("{enable}", f"{{vdd * {enable}}}"),
                       ("{replica}", replica), ("{last}", str(len(points) - 1)), ("{name}", name),
                       ("{vectors}", vectors)):
        body = body.replace(key, value)
    return _deck(f"model blocks at {temp} C, {name}", _header(header, temp), netlist, body)


def nodes_deck(header, netlist, temp):
    return _deck(f"model node capacitances at {temp} C", _header(header, temp), netlist,
                 NODES.format(root=ROOT))


def whole_deck(header, netlist, codes):
    # The trim sources are altered in place, because alterparam needs a reset, which reads the netlist again.
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", header, flags=re.MULTILINE)
    if len(found) != 1:
        raise ModelError("the corner's header must hold exactly one vdd parameter")
    vdd = float(found[0])
    nodes = "v(inp) v(inn) v(outp) v(outn)"
    runs = [f"save {nodes}"]
    for code in codes:
        runs += [f"alter vt{bit} dc={vdd * ((code >> bit) & 1):.9g}" for bit in range(5)]
        runs += ["run", f"write whole_{code}.raw {nodes}"]
    # without a reset ngspice's counts run on from one analysis to the next, so they are written once
    runs.append("rusage all >> rusage.txt")
    return _deck("whole circuit at the model's codes", header, netlist,
                 WHOLE.format(root=ROOT, runs="".join(line + "\n" for line in runs)))


def _run_points(folder, name, columns):
    """{column: array over the points} of one block run, checked against the path that made it."""
    points = RUNS[name][0]()
    path = Path(folder) / f"{name}.raw"
    plot = raw.read_one(path, "DC")
    if plot.data.shape[0] != len(points):
        raise ModelError(f"{path}: {plot.data.shape[0]} points where {len(points)} were expected")
    found = {column: np.real(plot[column]) for column in columns}
    for column in ("code", "dif", "odif", "rdif"):
        if column in found and np.any(np.abs(found[column] - [getattr(point, column) for point in points]) > 1e-9):
            raise ModelError(f"{path}: {column} does not follow the sweep")
    return points, found


def _key(code, dif=0.0, odif=0.0, rdif=0.0):
    return (code, round(dif, 9), round(odif, 9), round(rdif, 9))


def _positions(points):
    """{(code, dif, odif, rdif): index} of the points at a code; a point that occurs twice raises."""
    found = {}
    for index, point in enumerate(points):
        if point.code < 0:
            continue
        key = _key(point.code, point.dif, point.odif, point.rdif)
        if key in found:
            raise ModelError(f"the sweep visits code {point.code} at one drive twice")
        found[key] = index
    return found


def _at(positions, code, **drive):
    """Index of the point at code with the given drive, the other drives at zero."""
    try:
        return positions[_key(code, **drive)]
    except KeyError:
        raise ModelError(f"the sweep holds no point at code {code}, {drive}") from None


def check_bias(iref, points, where):
    """The bias core's output current at every point of a run: the trim law's, never the zero-current state.

    Each code's points must agree, I_ref (36 + code) must lie within BIAS_SPREAD of its median, and a point
    on the way between two codes must lie between their currents.
    """
    current = np.asarray(iref, float)
    if len(current) != len(points) or not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise ModelError(f"{where}: the bias core's output current is not positive at every point")
    codes = np.array([point.code for point in points])
    per_code = np.empty(len(CODES))
    for code in CODES:
        mine = current[codes == code]
        if len(mine) == 0:
            raise ModelError(f"{where}: the run holds no point at code {code}")
        per_code[code] = np.median(mine)
        if np.max(np.abs(mine / per_code[code] - 1)) > BIAS_DRIFT:
            raise ModelError(f"{where}: the bias current moves with the drive at code {code}")
    law = per_code * (36 + np.array(CODES))
    if np.max(np.abs(law / np.median(law) - 1)) > BIAS_SPREAD:
        worst = int(np.argmax(np.abs(law / np.median(law) - 1)))
        raise ModelError(f"{where}: the bias current at code {worst} is {per_code[worst] * 1e9:.4g} nA, off the trim law")

    # points between two codes
    settled = np.flatnonzero(codes >= 0)
    for index in np.flatnonzero(codes < 0):
        before = settled[settled < index]
        after = settled[settled > index]
        if len(before) == 0 or len(after) == 0:
            raise ModelError(f"{where}: point {index} lies outside every code")
        ends = per_code[[codes[before[-1]], codes[after[0]]]]
        if not ends.min() * (1 - BIAS_DRIFT) <= current[index] <= ends.max() * (1 + BIAS_DRIFT):
            raise ModelError(f"{where}: the bias current at point {index}, between codes {codes[before[-1]]} "
                             f"and {codes[after[0]]}, is {current[index] * 1e9:.4g} nA")
    return per_code


def read_blocks(folder, temp, replica=True):
    """The parameters at every code from one temperature's block runs. A missing or garbled result raises.

    Without the replica's run the replica current is left as NaN.
    """
    where = f"blocks run at {temp} C"
    try:
        filter_points, found = _run_points(folder, "filter", ("code", "dif", "odif", "vouta_p", "vouta_n",
                                                              "voutb_p", "voutb_n", "viref"))
        if replica:
            replica_points, step = _run_points(folder, "replica", ("code", "rdif", "vrep_p", "vrep_n", "viref"))
    except (raw.RawError, KeyError, ValueError) as error:
        raise ModelError(f"{where}: {error}") from None
    bias_off = check_bias(found["viref"], filter_points, f"{where}, filter")
    if replica:
        bias_on = check_bias(step["viref"], replica_points, f"{where}, replica")
        if np.max(np.abs(bias_on / bias_off - 1)) > BIAS_DRIFT:
            raise ModelError(f"{where}: the bias current differs between the filter's and the replica's run")

    pair = found["voutb_p"] - found["voutb_n"]
    stage_a = found["vouta_p"] - found["vouta_n"]
    stage_b = found["voutb_p"] - found["voutb_n"]
    filter_at = _positions(filter_points)
    gm, vl = np.empty(len(CODES)), np.empty(len(CODES))
    g1, g2 = np.empty(len(CODES)), np.empty(len(CODES))
    replica_current = np.full(len(CODES), math.nan)
    drive = np.array(PAIR_DRIVE)
    middle = len(PAIR_DRIVE) // 2
    for code in CODES:
        sweep = [_at(filter_at, code, dif=value) for value in PAIR_DRIVE]
        _, vl[code] = fit_tanh(drive, pair[sweep])
        # small-signal gm from the two points next to zero, less their tanh compression
        h = drive[middle + 1]
        x = h / vl[code]
        gm[code] = (pair[sweep[middle + 1]] - pair[sweep[middle - 1]]) / (2 * h) * x / math.tanh(x)
        low, high = _at(filter_at, code, odif=-OUTPUT_DRIVE_V), _at(filter_at, code, odif=OUTPUT_DRIVE_V)
        g1[code] = -(stage_a[high] - stage_a[low]) / (2 * OUTPUT_DRIVE_V)
        g2[code] = -(stage_b[high] - stage_b[low]) / (2 * OUTPUT_DRIVE_V)
    if replica:
        output = step["vrep_n"] - step["vrep_p"]
        replica_at = _positions(replica_points)
        for code in CODES:
            low, high = _at(replica_at, code, rdif=-STEP_V), _at(replica_at, code, rdif=STEP_V)
            replica_current[code] = (output[high] - output[low]) / 2
    blocks = Blocks(temp, gm=gm, vl=vl, g1=g1, g2=g2, replica_current=replica_current)
    for name in ("gm", "vl", "g1", "g2") + (("replica_current",) if replica else ()):
        values = getattr(blocks, name)
        if not np.all(np.isfinite(values) & (values > 0)):
            raise ModelError(f"{where}: {name} is not positive at every code")
    if np.any(np.diff(blocks.gm) >= 0):
        raise ModelError(f"{where}: gm does not fall with the code")
    return blocks


def read_nodes(folder, blocks):
    """Total capacitance per side of the v1, output and C_cal nodes, from their admittance."""
    found = {}
    for node, run, probe in (("c1", "c1_ccal", "v1p"), ("c2", "c2", "outp"), ("ccal", "c1_ccal", "capp")):
        try:
            plot = raw.read_one(Path(folder) / f"{run}.raw", "AC")
            found[node] = measure.node_capacitance(plot.scale, plot[probe])
        except (raw.RawError, KeyError, measure.MeasureError) as error:
            raise ModelError(f"node capacitances at {blocks.temp} C: {error}") from None
    blocks.c1, blocks.c2, blocks.c_cal = found["c1"], found["c2"], found["ccal"]
    return blocks


def whole_corner(folder, code):
    try:
        plot = raw.read_one(Path(folder) / f"whole_{code}.raw", "AC")
        return measure.corner_from_ac(*post.differential_ac(plot, "outp", "outn", "inp", "inn")).f3db_hz
    except (raw.RawError, KeyError, measure.MeasureError) as error:
        raise ModelError(f"whole circuit at code {code}: {error}") from None


# VERILOG-A MODEL

def case_name(temp, code):
    return f"t{temp:g}c{code}"


def model_deck(osdi, cases):
    """One instance of the model for each (Blocks, code), all driven by one differential source."""
    lines = ["* lpf_biquad model", "vinp inp 0 dc 0 ac 0.5", "vinn inn 0 dc 0 ac -0.5"]
    for blocks, code in cases:
        name = case_name(blocks.temp, code)
        lines.append(f"n{name} inp inn o{name}p o{name}n m{name}")
        lines.append(f".model m{name} lpf_biquad gm={blocks.gm[code]:.9e} vl={blocks.vl[code]:.9e} "
                     f"c1={blocks.c1:.9e} c2={blocks.c2:.9e} g1={blocks.g1[code]:.9e} g2={blocks.g2[code]:.9e}")
    lines += [".ac dec 200 10 100k", ".control", f"pre_osdi {osdi}", "run", "write model.raw", "rusage all >> rusage.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_corners(folder, cases):
    """{(temp, code): corner} from the model run."""
    try:
        plot = raw.read_one(Path(folder) / "model.raw", "AC")
        corners = {}
        for blocks, code in cases:
            name = case_name(blocks.temp, code)
            response = post.differential_ac(plot, f"o{name}p", f"o{name}n", "inp", "inn")
            corners[blocks.temp, code] = measure.corner_from_ac(*response).f3db_hz
        return corners
    except (raw.RawError, KeyError, measure.MeasureError) as error:
        raise ModelError(f"model run: {error}") from None


def compile_model(folder):
    """The model compiled into the run folder, so that a run never loads a build older than its source."""
    osdi = Path(folder) / "lpf_biquad.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/lpf_biquad.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed: {done.stdout}{done.stderr}")
    return osdi


# BENCH

def _environment():
    wanted = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))


def _run(deck, folder, name, minutes=20):
    kit.run(deck, folder, name, minutes=minutes)
    return folder


def searched_temps(corner_temp):
    """The temperatures whose replica current a figure reads: the corner's own, for its code, and 27 C."""
    return {corner_temp, 27}


def block_runs(corner_temp):
    """(temperature, run) of every block run, the filter's at every temperature before the replica's."""
    temps = sorted(set(TEMPERATURES) | {corner_temp})
    return ([(temp, "filter") for temp in temps]
            + [(temp, "replica") for temp in temps if temp in searched_temps(corner_temp)])


def run(header, netlist, folder, corner_temp):
    folder = Path(folder)
    temps = sorted(set(TEMPERATURES) | {corner_temp})
    searched = searched_temps(corner_temp)
    jobs = block_runs(corner_temp)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        sweep_jobs = {(temp, name): pool.submit(_run, blocks_deck(header, netlist, temp, name),
                                                folder / f"blocks_{temp:g}" / name, name)
                      for temp, name in jobs}
        node_jobs = {temp: pool.submit(_run, nodes_deck(header, netlist, temp), folder / f"nodes_{temp:g}", "nodes")
                     for temp in temps}
        blocks = {}
        for temp, name in jobs:
            done = sweep_jobs[temp, name].result()
            shutil.copy(done / f"{name}.raw", done.parent / f"{name}.raw")
        for temp in temps:
            blocks[temp] = read_nodes(node_jobs[temp].result(),
                                      read_blocks(folder / f"blocks_{temp:g}", temp, replica=temp in searched))

    here = blocks[corner_temp]
    code = calibrated_code(here)
    code_27 = calibrated_code(blocks[27])
    codes = sorted({code, UNCALIBRATED_CODE})
    log = kit.run(whole_deck(header, netlist, codes), folder / "whole", "whole", minutes=20)
    if "Transient op started" in log:
        raise ModelError(f"an operating point of the whole circuit fell back to a transient, see {folder / 'whole'}")
    transistors = {found: whole_corner(folder / "whole", found) for found in codes}

    cases = [(blocks[temp], each) for temp in temps for each in CODES]
    _run(model_deck(compile_model(folder), cases), folder / "model", "model")
    corners = model_corners(folder / "model", cases)

    def model_at(temp, each):
        return corners[temp, each]

    drift = drift_pct({temp: model_at(temp, code_27) for temp in TEMPERATURES})
    with open(folder / "model_table.csv", "w") as table:
        table.write("code,gm_unit_us,f3db_hz\n")
        for each in CODES:
            table.write(f"{each},{here.gm[each] * 1e6:.6f},{model_at(corner_temp, each):.3f}\n")

    quantization = quantization_table(here, {each: model_at(corner_temp, each) for each in CODES})
    with open(folder / "quantization.csv", "w") as table:
        table.write("code,scale_low,scale_high,error_low_pct,error_high_pct\n")
        for row in quantization:
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")

    figures = {
        "code": code,
        "f3db_model_hz": model_at(corner_temp, code),
        "f3db_transistor_hz": transistors[code],
        "corner_error_pct": (model_at(corner_temp, code) / transistors[code] - 1) * 100,
        "uncalibrated_model_hz": model_at(corner_temp, UNCALIBRATED_CODE),
        "uncalibrated_transistor_hz": transistors[UNCALIBRATED_CODE],
        "uncalibrated_error_pct": (model_at(corner_temp, UNCALIBRATED_CODE) / transistors[UNCALIBRATED_CODE] - 1) * 100,
        "code_27c": code_27,
        "f3db_0c_hz": model_at(0, code_27),
        "f3db_27c_hz": model_at(27, code_27),
        "f3db_70c_hz": model_at(70, code_27),
        "drift_pct": drift,
        "trim_error_low_pct": min(row[3] for row in quantization),
        "trim_error_high_pct": max(row[4] for row in quantization),
        "gm_unit_us": here.gm[code] * 1e6,
        "vl_mv": here.vl[code] * 1e3,
        "c1_pf": here.c1 * 1e12,
        "c2_pf": here.c2 * 1e12,
        "ccal_pf": here.c_cal * 1e12,
        "g1_ns": here.g1[code] * 1e9,
        "g2_ns": here.g2[code] * 1e9,
        "newton_iterations": cost.run_cost(folder)["iterations"],
    }
    return figures


def main():
    try:
        header, netlist, folder, temp = _environment()
        figures = run(header, netlist, folder, temp)
    except (ModelError, RuntimeError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
