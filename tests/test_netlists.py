import subprocess
import sys

import pytest

from conftest import ROOT

GENERATED = {
    "make_bias_core.py": ["lpf_bias_core"],
    "make_bias_dist.py": ["lpf_bias_dist"],
    "make_stages.py": ["lpf_stage_a", "lpf_stage_b", "lpf_cmfb"],
}


@pytest.mark.parametrize("script", sorted(GENERATED))
def test_generated_netlists_are_current(script, tmp_path):
    subprocess.run([sys.executable, str(ROOT / "netlist" / script), str(tmp_path)], check=True)
    for block in GENERATED[script]:
        assert (tmp_path / f"{block}.sp").read_text() == (ROOT / "netlist" / f"{block}.sp").read_text(), block


def test_no_m_on_own_subcircuits():
    own = {path.stem for path in (ROOT / "netlist").glob("lpf*.sp")}
    for path in (ROOT / "netlist").glob("*.sp"):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0][0] in "xX" and any(word in own for word in words):
                assert not any(word.lower().startswith("m=") for word in words), f"{path.name}: {line}"


def test_every_mos_has_junctions():
    for path in (ROOT / "netlist").glob("*.sp"):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words):
                keys = {word.split("=")[0] for word in words if "=" in word}
                assert {"as", "ad", "ps", "pd"} <= keys, f"{path.name}: {line}"

