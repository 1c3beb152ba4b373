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


IREF = 18.5e-9 * 52 / (36 + CODES)


def pair(code, vd):
    return 0.5 * GM[code] * VL[code] * math.tanh(vd / VL[code])


def write_run(path, name, points, columns):
    """One block run as ngspice writes it: the index sweep, then each vector at every point."""
    rows = []
    for index, point in enumerate(points):
        rows.append([index] + [column(point) for column in columns.values()])
    raw.write(path, "DC transfer characteristic", ["v(v-sweep)"] + list(columns), np.array(rows))


def bias(point):
    # on the way between two codes the trim line is part way, and so is the current
    code = sum(level * 2 ** bit for bit, level in enumerate(point.trim))
    return 18.5e-9 * 52 / (36 + code)


def make_blocks(folder, filter_bias=bias, replica_bias=bias):
    # The held output is driven by +-vd/2, and its source takes the current that the output conductance draws.
    filter_columns = {
        "v(code)": lambda point: point.code,
        "v(dif)": lambda point: point.dif,
        "v(odif)": lambda point: point.odif,
        "i(vouta_p)": lambda point: -G1[max(point.code, 0)] * point.odif / 2 + 2e-9,
        "i(vouta_n)": lambda point: G1[max(point.code, 0)] * point.odif / 2 + 2e-9,
        "i(voutb_p)": lambda point: pair(max(point.code, 0), point.dif) - G2[max(point.code, 0)] * point.odif / 2 + 1e-9,
        "i(voutb_n)": lambda point: -pair(max(point.code, 0), point.dif) + G2[max(point.code, 0)] * point.odif / 2 + 1e-9,
        "i(viref)": filter_bias,
    }
    write_run(folder / "filter.raw", "filter", model.filter_path(), filter_columns)
    replica_columns = {
        "v(code)": lambda point: point.code,
        "v(rdif)": lambda point: point.rdif,
        "i(vrep_p)": lambda point: -6 * pair(max(point.code, 0), point.rdif),
        "i(vrep_n)": lambda point: 6 * pair(max(point.code, 0), point.rdif),
        "i(viref)": replica_bias,
    }
    write_run(folder / "replica.raw", "replica", model.replica_path(), replica_columns)


def test_path_steps_one_trim_bit_at_a_time_and_never_jumps_the_drive():
    for points in (model.filter_path(), model.replica_path()):
        for before, after in zip(points, points[1:]):
            changed = [bit for bit in range(5) if before.trim[bit] != after.trim[bit]]
            assert len(changed) <= 1
            if changed:
                assert (before.dif, before.odif, before.rdif) == (after.dif, after.odif, after.rdif)
            if before.code >= 0 and after.code >= 0:
                assert before.code == after.code
        codes = [point.code for point in points if point.code >= 0]
        assert sorted(set(codes)) == list(CODES)
        for point in points:
            if point.code >= 0:
                assert point.trim == tuple(float((point.code >> bit) & 1) for bit in range(5))


def test_filter_path_holds_every_drive_once_a_code():
    points = model.filter_path()
    for code in CODES:
        mine = [(point.dif, point.odif) for point in points if point.code == code]
        assert len(mine) == len(set(mine)) == len(model.PAIR_DRIVE) + 2
        assert {dif for dif, odif in mine if odif == 0} == set(model.PAIR_DRIVE)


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


@pytest.mark.parametrize("name", ["filter.raw", "replica.raw"])
def test_missing_block_result_fails(tmp_path, name):
    make_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, 27)


@pytest.mark.parametrize("name", ["filter.raw", "replica.raw"])
def test_cut_block_result_fails(tmp_path, name):
    make_blocks(tmp_path)
    blob = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(blob[:-100])
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, 27)


def test_garbled_block_header_fails(tmp_path):
    make_blocks(tmp_path)
    path = tmp_path / "filter.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pionts:"))
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path, 27)


@pytest.mark.parametrize("run", ["filter", "replica"])
@pytest.mark.parametrize("code", [0, 17, 31])
def test_a_run_at_the_zero_current_state_fails(tmp_path, run, code):
    def fallen(point):
        return 3e-13 if point.code == code else bias(point)
    make_blocks(tmp_path, **{f"{run}_bias": fallen})
    with pytest.raises(model.ModelError, match="bias"):
        model.read_blocks(tmp_path, 27)


def test_a_run_that_settles_elsewhere_at_one_point_fails(tmp_path):
    points = model.filter_path()
    moved = next(index for index, point in enumerate(points) if point.code == 9)
    make_blocks(tmp_path, filter_bias=lambda point: bias(point) * (0.97 if point == points[moved] else 1))
    with pytest.raises(model.ModelError, match="bias"):
        model.read_blocks(tmp_path, 27)


@pytest.mark.parametrize("run", ["filter", "replica"])
def test_a_run_that_falls_between_two_codes_fails(tmp_path, run):
    points = model.RUNS[run][0]()
    between = next(index for index, point in enumerate(points) if point.code < 0)
    make_blocks(tmp_path, **{f"{run}_bias": lambda point: 3e-13 if point == points[between] else bias(point)})
    with pytest.raises(model.ModelError, match="between codes"):
        model.read_blocks(tmp_path, 27)


def test_a_run_without_the_replica_leaves_its_current_unknown(tmp_path):
    make_blocks(tmp_path)
    (tmp_path / "replica.raw").unlink()
    blocks = model.read_blocks(tmp_path, 0, replica=False)
    assert blocks.gm == pytest.approx(GM, rel=1e-6)
    assert np.all(np.isnan(blocks.replica_current))


@pytest.mark.parametrize("corner_temp, searched", [(27, {27}), (0, {0, 27}), (70, {27, 70})])
def test_every_temperature_gets_the_filter_and_the_searched_ones_the_replica(corner_temp, searched):
    runs = model.block_runs(corner_temp)
    assert len(runs) == len(set(runs))
    assert {temp for temp, name in runs if name == "filter"} == set(model.TEMPERATURES) | {corner_temp}
    assert {temp for temp, name in runs if name == "replica"} == searched


def test_a_point_visited_twice_fails():
    points = model.replica_path()
    with pytest.raises(model.ModelError, match="twice"):
        model._positions(points + points[-1:])


def test_a_run_off_its_path_fails(tmp_path):
    make_blocks(tmp_path)
    plot = raw.read_one(tmp_path / "replica.raw", "DC")
    data = plot.data.copy()
    data[5, plot.names.index("v(rdif)")] *= -1
    raw.write(tmp_path / "replica.raw", "DC transfer characteristic", plot.names, np.real(data))
    with pytest.raises(model.ModelError, match="does not follow"):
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
