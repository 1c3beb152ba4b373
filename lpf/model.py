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

* CODE AND ENABLE THROUGH THE KIT BUFFERS, AS IN LPF
* The code is a swept voltage, so that one DC sweep steps through every code from the last solution.
vcode code 0 16
bt4 t4_drv 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3 t3_drv 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2 t2_drv 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1 t1_drv 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0 t0_drv 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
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
venable enable 0 0
ben en_drv 0 v = {vdd} * v(enable)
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
vdif dif 0 0
eintp intp held dif 0 0.5
eintn intn held dif 0 -0.5
vrdif rdif 0 0
estepp stepp held rdif 0 0.5
estepn stepn held rdif 0 -0.5

* OUTPUTS HELD
* Each stage's outputs sit at vcm with a differential drive, through an ammeter a side.
vodif odif 0 0
eouta_p a_p held odif 0 0.5
eouta_n a_n held odif 0 -0.5
vouta_p v1p a_p 0
vouta_n v1n a_n 0
eoutb_p b_p held odif 0 0.5
eoutb_n b_n held odif 0 -0.5
voutb_p outp b_p 0
voutb_n outn b_n 0
vrep_p capp 0 0.45
vrep_n capn 0 0.45

* BLOCKS
xcore VDD VSS tr0 tr1 tr2 tr3 tr4 iref pd lpf_bias_core
xdist VDD VSS iref en pd t_in t_fb t_q t_int t_rep ib_a ib_b ib_rep ib_cma ib_cmb ib_cmr lpf_bias_dist
xa VDD VSS held held held held held held t_in t_fb t_q v1p v1n cma ib_a vcm pd lpf_stage_a
xb VDD VSS intp intn t_int outp outn cmb ib_b vcm pd lpf_stage_b
xcma VDD VSS v1p v1n vcm vcm cma ib_cma pd lpf_cmfb
xcmb VDD VSS outp outn vcm vcm cmb ib_cmb pd lpf_cmfb
xrep VDD VSS stepp stepn refp refn t_rep rst ch smp capp capn cmr ib_rep en lpf_replica
xcmr VDD VSS capp capn refp refn cmr ib_cmr pd lpf_cmfb

* The bias core has a second operating point at zero current. At slow and 0 C one code's first point, which
* follows a jump of code and drive, fell back to gmin stepping and settled there with the default 50 Newton
* iterations a point. A nodeset instead held every sweep at 27 C for several times as long.
.option itl2=500

{control}
.end
"""


# Each sweep runs as its own deck, so that the three run side by side. Every DC sweep starts from its own
# operating point at code 0, so the split gives the points of one deck with the three sweeps in turn.
SWEEPS = {
    "sweep": """\
.control
* stage B's pair over its range, calibration path off
dc vdif -{sweep} {sweep} {sweep_step} vcode 0 31 1
write sweep.raw v(code) i(voutb_p) i(voutb_n)
rusage all >> rusage.txt
.endc
""",
    "out": """\
.control
* output conductances
dc vodif -{drive} {drive} {drive} vcode 0 31 1
write out.raw v(code) i(vouta_p) i(vouta_n) i(voutb_p) i(voutb_n)
rusage all >> rusage.txt
.endc
""",
    "replica": """\
.control
* the replica at the calibration step, calibration path on
alter venable dc=1
dc vrdif -{step} {step} {step} vcode 0 31 1
write replica.raw v(code) i(vrep_p) i(vrep_n)
rusage all >> rusage.txt
.endc
""",
}


NODES = """\
.include {root}/tb/unfolded.inc
.param vcm_level=0.35 ref_level=0.2364
.param inject_stage_a_v=0 inject_stage_a_i=0
.param inject_stage_b_v=0 inject_stage_b_i=0
.param inject_replica_v=0 inject_replica_i=0
.param drive_c1=0 drive_c2=0 drive_ccal=0

vsup VDD 0 {{vdd}}
idrive_c1 0 v1p dc 0 ac {{drive_c1}}
idrive_c2 0 outp dc 0 ac {{drive_c2}}
idrive_ccal 0 capp dc 0 ac {{drive_ccal}}

.ac lin 5 1meg 3meg
.control
alterparam drive_c1=1
reset
run
write c1.raw v(v1p)
rusage all >> rusage.txt
alterparam drive_c1=0
alterparam drive_c2=1
reset
run
write c2.raw v(outp)
rusage all >> rusage.txt
alterparam drive_c2=0
alterparam drive_ccal=1
reset
run
write ccal.raw v(capp)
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


def blocks_deck(header, netlist, temp, sweep):
    body = BLOCKS.replace("{control}", SWEEPS[sweep]).replace("{sweep}", f"{SWEEP_V:g}").replace("{sweep_step}", f"{SWEEP_STEP_V:g}")
    body = body.replace("{drive}", f"{OUTPUT_DRIVE_V:g}").replace("{step}", f"{STEP_V:g}")
    return _deck(f"model blocks at {temp} C, {sweep}", _header(header, temp), netlist, body)


def nodes_deck(header, netlist, temp):
    return _deck(f"model node capacitances at {temp} C", _header(header, temp), netlist,
                 NODES.format(root=ROOT))


def whole_deck(header, netlist, codes):
    # ngspice drops the save list at a reset, so it is given after each one.
    nodes = "v(inp) v(inn) v(outp) v(outn)"
    runs = "".join(f"alterparam code={code}\nreset\nsave {nodes}\nrun\nwrite whole_{code}.raw {nodes}\n"
                   "rusage all >> rusage.txt\n" for code in codes)
    return _deck("whole circuit at the model's codes", header, netlist, WHOLE.format(root=ROOT, runs=runs))


def _by_code(folder, name, inner):
    """A nested DC sweep as an array [code, inner point], checked against the swept code."""
    plot = raw.read_one(Path(folder) / name, "DC")
    points = len(CODES) * inner
    if plot.data.shape[0] != points:
        raise ModelError(f"{Path(folder) / name}: {plot.data.shape[0]} points where {points} were expected")
    code = np.real(plot["code"]).reshape(len(CODES), inner)
    if np.any(np.abs(code - np.array(CODES)[:, None]) > 1e-6):
        raise ModelError(f"{Path(folder) / name}: the outer sweep is not the code")
    return plot, np.real(plot.scale).reshape(len(CODES), inner)


def _difference(plot, plus, minus, inner):
    return np.real(plot[plus] - plot[minus]).reshape(len(CODES), inner)


def read_blocks(folder, temp):
    """The parameters at every code from one blocks run. A missing or garbled result raises."""
    inner = int(round(2 * SWEEP_V / SWEEP_STEP_V)) + 1
    try:
        sweep, drive = _by_code(folder, "sweep.raw", inner)
        output, _ = _by_code(folder, "out.raw", 3)
        replica, _ = _by_code(folder, "replica.raw", 3)
        pair = _difference(sweep, "voutb_p", "voutb_n", inner)
        stage_a = _difference(output, "vouta_p", "vouta_n", 3)
        stage_b = _difference(output, "voutb_p", "voutb_n", 3)
        step = _difference(replica, "vrep_n", "vrep_p", 3)
    except (raw.RawError, KeyError, ValueError) as error:
        raise ModelError(f"blocks run at {temp} C: {error}") from None

    gm, vl = np.empty(len(CODES)), np.empty(len(CODES))
    middle = inner // 2
    for code in CODES:
        _, vl[code] = fit_tanh(drive[code], pair[code])
        # small-signal gm from the two points next to zero, less their tanh compression
        h = drive[code, middle + 1]
        x = h / vl[code]
        gm[code] = (pair[code, middle + 1] - pair[code, middle - 1]) / (2 * h) * x / math.tanh(x)
    blocks = Blocks(temp, gm=gm, vl=vl,
                    g1=-(stage_a[:, 2] - stage_a[:, 0]) / (2 * OUTPUT_DRIVE_V),
                    g2=-(stage_b[:, 2] - stage_b[:, 0]) / (2 * OUTPUT_DRIVE_V),
                    replica_current=(step[:, 2] - step[:, 0]) / 2)
    for name in ("gm", "vl", "g1", "g2", "replica_current"):
        values = getattr(blocks, name)
        if not np.all(np.isfinite(values) & (values > 0)):
            raise ModelError(f"blocks run at {temp} C: {name} is not positive at every code")
    if np.any(np.diff(blocks.gm) >= 0):
        raise ModelError(f"blocks run at {temp} C: gm does not fall with the code")
    return blocks


def read_nodes(folder, blocks):
    """Total capacitance per side of the v1, output and C_cal nodes, from their admittance."""
    found = {}
    for node, probe in (("c1", "v1p"), ("c2", "outp"), ("ccal", "capp")):
        try:
            plot = raw.read_one(Path(folder) / f"{node}.raw", "AC")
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


def run(header, netlist, folder, corner_temp):
    folder = Path(folder)
    temps = sorted(set(TEMPERATURES) | {corner_temp})
    # the coldest runs first, because they take the most Newton iterations a point
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        sweep_jobs = {(temp, sweep): pool.submit(_run, blocks_deck(header, netlist, temp, sweep),
                                                 folder / f"blocks_{temp:g}" / sweep, sweep)
                      for temp in temps for sweep in SWEEPS}
        node_jobs = {temp: pool.submit(_run, nodes_deck(header, netlist, temp), folder / f"nodes_{temp:g}", "nodes")
                     for temp in temps}
        blocks = {}
        for temp in temps:
            for sweep in SWEEPS:
                done = sweep_jobs[temp, sweep].result()
                shutil.copy(done / f"{sweep}.raw", done.parent / f"{sweep}.raw")
            blocks[temp] = read_nodes(node_jobs[temp].result(), read_blocks(folder / f"blocks_{temp:g}", temp))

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
