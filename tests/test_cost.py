"""Reading ngspice's solver counts for the cost report."""

import json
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
    for run in ("spec/calibrate/tt", "spec/calibrate/tt_sample_1", "faults/x/run/spec/model/tt/blocks_0"):
        (tmp_path / run).mkdir(parents=True)
        shutil.copy(CASES / "rusage_two_blocks.txt", tmp_path / run / "rusage.txt")
    (tmp_path / "faults/x/run/spec/model/tt/blocks_0/sweep.cpu").write_text("12.5 0.5\n")
    benches = cost.bench_runs(tmp_path)
    assert len(benches["calibrate"]) == 2 and len(benches["model"]) == 1
    assert benches["model"][0][1]["cpu_s"] == pytest.approx(13.0)
    assert benches["calibrate"][0][1]["cpu_s"] is None
    assert benches["calibrate"][0][1]["iterations"] == 101988


def test_watched_processes_are_summed_into_their_runs(tmp_path):
    for run in ("spec/calibrate/tt", "faults/x/run/spec/model/tt"):
        (tmp_path / run).mkdir(parents=True)
        shutil.copy(CASES / "rusage_two_blocks.txt", tmp_path / run / "rusage.txt")
    watch = tmp_path / "watch.json"
    watch.write_text(json.dumps([
        {"folder": str(tmp_path / "spec/calibrate/tt"), "cpu_s": 100.0},
        {"folder": str(tmp_path / "faults/x/run/spec/model/tt/blocks_0/sweep"), "cpu_s": 30.0},
        {"folder": str(tmp_path / "faults/x/run/spec/model/tt/whole"), "cpu_s": 12.0},
        {"folder": "/elsewhere", "cpu_s": 99.0},
    ]))
    benches = cost.bench_runs(tmp_path, watch)
    assert benches["calibrate"][0][1]["cpu_s"] == pytest.approx(100.0)
    assert benches["model"][0][1]["cpu_s"] == pytest.approx(42.0)
    text = cost.report(tmp_path, watch, total_cpu_s=600.0)
    assert "every other bench" in text and "within the budget" in text
