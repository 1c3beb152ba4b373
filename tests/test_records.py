"""Reading a sample run's figures for the Monte Carlo record."""

from lpf import records


def test_figures_of_a_finished_run(tmp_path):
    (tmp_path / "post.log").write_text("f3db_hz = 9876.5\ndc_gain = 0.998\ncode = 14\n")
    figures, reason = records._post_figures(tmp_path)
    assert figures["f3db_hz"] == 9876.5 and figures["code"] == 14 and reason == ""


def test_a_run_without_post_log_is_a_failure_with_its_reason(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\nsimulation aborted\n")
    figures, reason = records._post_figures(tmp_path)
    assert figures is None and "Timestep too small" in reason


def test_a_post_log_without_the_code_is_a_failure(tmp_path):
    (tmp_path / "post.log").write_text("f3db_hz = 9876.5\n")
    figures, reason = records._post_figures(tmp_path)
    assert figures is None and "code" in reason


def test_a_garbled_value_is_not_read_as_a_figure(tmp_path):
    (tmp_path / "post.log").write_text("f3db_hz = nan-ish\ncode = 14\n")
    figures, reason = records._post_figures(tmp_path)
    assert figures is None and "f3db_hz" in reason


def test_sample_folders_are_found_in_sample_order_whatever_their_numbers(tmp_path):
    for name in ("tt_sample_20010", "tt_sample_20002", "tt_sample_20001", "tt", "slow_sample_20001"):
        (tmp_path / name).mkdir()
    assert [path.name for path in records._sample_folders(tmp_path, "tt")] == [
        "tt_sample_20001", "tt_sample_20002", "tt_sample_20010"]


def test_a_run_folder_without_its_stamp_fails(tmp_path):
    import pytest
    with pytest.raises(RuntimeError, match="made_by.txt"):
        records._made_by(tmp_path)


def test_the_command_names_its_run_folder_from_the_project(tmp_path):
    command = records._sim_command(tmp_path, "signoff/lpf.toml", ["calibrate"], ("tt", "slow"),
                                   tmp_path / "build" / "records" / "monte_carlo", 8, ["--samples", "16"])
    line = " ".join(command)
    assert "--out build/records/monte_carlo " in line
    assert str(tmp_path) not in line


def test_a_run_folder_outside_the_project_is_refused(tmp_path):
    import pytest
    with pytest.raises(ValueError):
        records._sim_command(tmp_path / "project", "signoff/lpf.toml", ["calibrate"], ("tt",), tmp_path / "elsewhere", 8)
