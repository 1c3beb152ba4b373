"""The fold-rule bench's probe block, its post figures, and the noise split of the noise bench."""

import re

import numpy as np
import pytest

from lpf import fold_rule, measure, noise_split, post, raw


def test_probe_block_is_current():
    assert fold_rule.write() == fold_rule.DECK.read_text()


def test_series_fingers_make_one_string():
    devices = [("XA", "d", "g", "m1", "VSS", ""), ("XB", "m1", "g", "m2", "VSS", ""),
               ("XC", "m2", "g", "VSS", "VSS", ""), ("XD", "d", "h", "VSS", "VSS", "")]
    chains = fold_rule.strings(["d", "g", "h", "VSS"], devices)
    assert sorted([device[0] for device in chain] for chain in chains) == [["XC", "XB", "XA"], ["XD"]]


def test_a_node_shared_with_another_gate_breaks_the_string():
    devices = [("XA", "d", "g", "m1", "VSS", ""), ("XB", "m1", "k", "VSS", "VSS", "")]
    assert len(fold_rule.strings(["d", "g", "k", "VSS"], devices)) == 2


def test_every_group_has_strings():
    _, ratios = fold_rule.probe_block()
    names = [line.split()[1] for line in ratios]
    for pattern in post.FOLD_GROUPS.values():
        assert any(re.search(pattern, name) for name in names), pattern


def _ratio_file(folder, values):
    names = list(values)
    raw.write(folder / "fold_rule.raw", "Operating Point", names, np.array([[values[name] for name in names]]))


def test_fold_rule_takes_the_smallest_ratio(tmp_path):
    values = {"r_a_xmb1a": 16.0, "r_b_xmc1a": 11.0, "r_b_xmk1a": 9.0, "r_a_xmn1a": 90.0, "r_rep_xbm2a": 10.0,
              "r_cmr_xmo3a": 7.5}
    _ratio_file(tmp_path, values)
    figures = post.fold_rule(tmp_path)
    assert figures["min_ratio"] == pytest.approx(7.5)
    assert figures["cascodes_min"] == pytest.approx(9.0)
    assert figures["cmfb_min"] == pytest.approx(7.5)


def test_fold_rule_fails_without_a_group(tmp_path):
    _ratio_file(tmp_path, {"r_a_xmb1a": 16.0})
    with pytest.raises(measure.MeasureError):
        post.fold_rule(tmp_path)


def test_noise_groups_and_kinds():
    entries = [("n.xdut.xfilter.xb.xmi1.nsg13_lv_pmos", "idid", 3.0),
               ("n.xdut.xfilter.xb.xml1.nsg13_lv_pmos", "flicker", 4.0),
               ("n.xdut.xfilter.xa.xms1a.nsg13_lv_nmos", "igig", 1.0),
               ("n.xdut.xcore.x0.nr1", "thermal", 1.0)]
    groups, kinds, total = noise_split.split(entries)
    assert total == pytest.approx(27.0)
    assert groups == pytest.approx({"pairs": 9.0, "PMOS loads": 16.0, "NMOS sinks": 1.0, "others": 1.0})
    assert kinds == pytest.approx({"thermal": 11.0, "flicker": 16.0})
