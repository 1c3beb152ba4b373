"""Reading ngspice's solver counts for the cost report."""

import shutil

import pytest

from conftest import CASES
from lpf import cost


def test_every_block_of_an_rusage_file_is_read():
    blocks = cost.read_usage(CASES / "rusage_two_blocks.txt")
    assert len(blocks) == 2
    assert blocks[0]["time_points"] == 50992 and blocks[0]["iterations"] == 101985
    assert blocks[1]["time_points"] == 0 and blocks[1]["iterations"] == 3


def test_a_cut_rusage_file_fails(tmp_path):
    text = (CASES / "rusage_two_blocks.txt").read_text()
    (tmp_path / "rusage.txt").write_text(text[: text.rindex("Transient timepoints")])
    with pytest.raises(ValueError):
        cost.read_usage(tmp_path / "rusage.txt")


def test_an_empty_rusage_file_fails(tmp_path):
    (tmp_path / "rusage.txt").write_text("")
    with pytest.raises(ValueError):
        cost.read_usage(tmp_path / "rusage.txt")


def test_runs_are_summed_by_bench_and_a_fault_counts_with_its_bench(tmp_path):
    for run in ("spec/calibrate/tt", "spec/calibrate/tt_sample_1", "faults/x/spec/model/tt/blocks_0"):
        (tmp_path / run).mkdir(parents=True)
        shutil.copy(CASES / "rusage_two_blocks.txt", tmp_path / run / "rusage.txt")
    (tmp_path / "faults/x/spec/model/tt/blocks_0/sweep.cpu").write_text("12.5 0.5\n")
    benches = cost.bench_runs(tmp_path)
    assert len(benches["calibrate"]) == 2 and len(benches["model"]) == 1
    assert benches["model"][0][1]["cpu_s"] == pytest.approx(13.0)
    text = cost.report(tmp_path, total_cpu_s=600.0)
    assert "calibrate" in text and "make test" in text
