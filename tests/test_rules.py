import gdstk
import pytest

from layout import rules


def write(tmp_path, boxes, name="case.gds"):
    cell = gdstk.Cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def device_and_tie(distance, length=2):
    """An N+ Activ strip and a substrate tie whose near edge lies distance um beyond its end."""
    return [((1, 0), (0, 0, length, 1)),
            ((1, 0), (length + distance, 0, length + 1 + distance, 1)),
            ((14, 0), (length + distance - 0.03, -0.03, length + 1.03 + distance, 1.03)),
            ((8, 0), (0, 0, 0.16, 1))]


def lines(layer, width, space, run):
    return [((layer, 0), (0, 0, run, width)), ((layer, 0), (0, width + space, run, 2 * width + space))]


def test_clean_layout_passes(tmp_path):
    path = write(tmp_path, device_and_tie(15) + lines(10, 0.5, 0.3, 5) + lines(8, 0.3, 0.18, 5))
    assert rules.main([str(path)]) == 0


def test_latchup_distance(tmp_path):
    near = rules.read(write(tmp_path, device_and_tie(15), "near.gds"))
    far = rules.read(write(tmp_path, device_and_tie(5, length=30), "far.gds"))
    assert rules.latchup(near) == []
    (x0, _), (x1, _) = rules.latchup(far)[0]
    assert x0 == pytest.approx(0, abs=0.01)
    assert x1 == pytest.approx(35 - 20, abs=0.05)
    assert rules.main([str(tmp_path / "far.gds")]) == 1


def test_nwell_devices_need_no_substrate_tie(tmp_path):
    shapes = device_and_tie(30) + [((31, 0), (-1, -1, 3, 2))]
    assert rules.latchup(rules.read(write(tmp_path, shapes))) == []


def test_wide_metal2_spacing(tmp_path):
    tight = rules.read(write(tmp_path, device_and_tie(1) + lines(10, 0.5, 0.22, 5), "tight.gds"))
    short = rules.read(write(tmp_path, device_and_tie(1) + lines(10, 0.5, 0.22, 0.8), "short.gds"))
    narrow = rules.read(write(tmp_path, device_and_tie(1) + lines(10, 0.35, 0.22, 5), "narrow.gds"))
    assert [hit[0] for hit in rules.wide_spacing(tight)] == ["Metal2", "Metal2"]
    assert rules.wide_spacing(short) == []
    assert rules.wide_spacing(narrow) == []


def test_very_wide_metal1_needs_0u6(tmp_path):
    tight = rules.read(write(tmp_path, device_and_tie(1) + lines(8, 12, 0.4, 20), "tight.gds"))
    spaced = rules.read(write(tmp_path, device_and_tie(1) + lines(8, 12, 0.6, 20), "spaced.gds"))
    assert {hit[2] for hit in rules.wide_spacing(tight)} == {0.6}
    assert rules.wide_spacing(spaced) == []


def test_topmetal2_rule(tmp_path):
    tight = rules.read(write(tmp_path, device_and_tie(1) + lines(134, 6, 3, 60), "tight.gds"))
    assert {hit[0] for hit in rules.wide_spacing(tight)} == {"TopMetal2"}


def test_missing_layer_fails(tmp_path):
    shapes = [box for box in device_and_tie(1) if box[0] != (14, 0)]
    path = write(tmp_path, shapes)
    with pytest.raises(rules.LayoutError, match="pSD"):
        rules.read(path)
    assert rules.main([str(path)]) == 2


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout")
    assert rules.main([str(path)]) == 2
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_drawn_core_meets_both_rules():
    path = rules.Path(__file__).resolve().parents[1] / "build/gds/lpf_bias_core.gds"
    assert path.is_file(), "build the core first with make layout"
    shapes = rules.read(path)
    assert rules.latchup(shapes) == []
    assert rules.wide_spacing(shapes) == []
