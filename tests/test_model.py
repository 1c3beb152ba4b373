import math

import numpy as np
import pytest

from lpf import model, raw

CODES = np.arange(32)
GM = 0.63e-6 * 52 / (36 + CODES)   # ideal trim law, falls with the code
VL = 0.066 + 0.0002 * CODES
G1 = 30e-12 + 0 * CODES
G2 = 20e-12 + 0 * CODES
REPLICA = 6 * GM * VL * np.tanh(model.STEP_V / VL)


def write_sweep(path, inner, drive_step, currents):
    """A nested DC sweep over the drive (inner) and the code (outer), as ngspice writes it."""
    drive = (np.arange(inner) - inner // 2) * drive_step
    rows = []
    for code in CODES:
        for point, value in enumerate(drive):
            rows.append([value, code] + [current(code, value) for current in currents.values()])
    raw.write(path, "DC transfer characteristic", ["v(v-sweep)", "v(code)"] + list(currents), np.array(rows))


def pair(sign):
    return lambda code, vd: sign * 0.5 * GM[code] * VL[code] * math.tanh(vd / VL[code]) + 1e-9


def conductance(values, sign):
    # The held output is driven by +-vd/2, and its source takes the current that the output conductance draws.
    return lambda code, vd: -sign * values[code] * vd / 2 + 2e-9


def make_blocks(folder):
    inner = int(round(2 * model.SWEEP_V / model.SWEEP_STEP_V)) + 1
    write_sweep(folder / "sweep.raw", inner, model.SWEEP_STEP_V,
                {"i(voutb_p)": pair(1), "i(voutb_n)": pair(-1)})
    write_sweep(folder / "out.raw", 3, model.OUTPUT_DRIVE_V,
                {"i(vouta_p)": conductance(G1, 1), "i(vouta_n)": conductance(G1, -1),
                 "i(voutb_p)": conductance(G2, 1), "i(voutb_n)": conductance(G2, -1)})
    replica = {"i(vrep_p)": lambda code, vd: -0.5 * 6 * GM[code] * VL[code] * math.tanh(vd / VL[code]),
               "i(vrep_n)": lambda code, vd: 0.5 * 6 * GM[code] * VL[code] * math.tanh(vd / VL[code])}
    write_sweep(folder / "replica.raw", 3, model.STEP_V, replica)


def test_fit_recovers_known_tanh():
    vd = np.linspace(-0.05, 0.05, 41)
    gm, vl = model.fit_tanh(vd, 0.63e-6 * 0.0655 * np.tanh(vd / 0.0655))
    assert gm == pytest.approx(0.63e-6, rel=1e-6)
    assert vl == pytest.approx(0.0655, rel=1e-6)


def test_fit_refuses_a_curve_that_is_no_tanh():
    vd = np.linspace(-0.05, 0.05, 41)
    with pytest.raises(model.ModelError):
        model.fit_tanh(vd, np.sign(vd) * 1e-9)
    with pytest.raises(model.ModelError):
        model.fit_tanh(vd[:3], vd[:3])


def test_blocks_give_known_gm_per_code_and_range(tmp_path):
    make_blocks(tmp_path)
    blocks = model.read_blocks(tmp_path, 27)
    assert blocks.gm == pytest.approx(GM, rel=1e-6)
    assert blocks.vl == pytest.approx(VL, rel=1e-6)
    assert blocks.g1 == pytest.approx(G1, rel=1e-6)
    assert blocks.g2 == pytest.approx(G2, rel=1e-6)
    assert blocks.replica_current == pytest.approx(REPLICA, rel=1e-9)


@pytest.mark.parametrize("name", ["sweep.raw", "out.raw", "replica.raw"])
def test_missing_block_result_fails(tmp_path, name):
    make_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, 27)


@pytest.mark.parametrize("name", ["sweep.raw", "out.raw", "replica.raw"])
def test_cut_block_result_fails(tmp_path, name):
    make_blocks(tmp_path)
    blob = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(blob[:-100])
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, 27)


def test_garbled_block_header_fails(tmp_path):
    make_blocks(tmp_path)
    path = tmp_path / "sweep.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pionts:"))
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, 27)


def test_search_keeps_largest_code_that_reaches_the_reference():
    blocks = model.Blocks(27, gm=GM, vl=VL, g1=G1, g2=G2, replica_current=REPLICA, c_cal=10e-12)
    discharge = REPLICA * model.WINDOW_S / 10e-12
    wanted = max(code for code in CODES if discharge[code] >= model.REFERENCE_V)
    assert model.calibrated_code(blocks) == wanted
    assert discharge[wanted + 1] < model.REFERENCE_V


def test_drift_is_the_largest_excursion_from_27c():
    assert model.drift_pct({0: 10100.0, 27: 10000.0, 70: 9850.0}) == pytest.approx(1.5)
    with pytest.raises(model.ModelError):
        model.drift_pct({0: 10100.0, 70: 9850.0})


def test_quantization_windows_join_and_bound_the_error():
    blocks = model.Blocks(27, gm=GM, vl=VL, g1=G1, g2=G2, replica_current=REPLICA, c_cal=10e-12)
    corners = {code: 10e3 * GM[code] / GM[14] for code in CODES}
    rows = model.quantization_table(blocks, corners)
    assert len(rows) == 32
    for below, above in zip(rows, rows[1:]):
        assert below[2] == pytest.approx(above[1])
    # With the corner proportional to gm, each window's error spans one code step of gm.
    for code, low, high, error_low, error_high in rows[:-1]:
        assert (1 + error_high / 100) / (1 + error_low / 100) == pytest.approx(REPLICA[code] / REPLICA[code + 1])
