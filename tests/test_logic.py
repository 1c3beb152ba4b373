import subprocess

import pytest

from lpf import logic_reset, logic_tb

PASSED = '<testcase name="test_end_code/code=0" classname="test_lpf_cal"/>'
FAILED = '<testcase name="test_recalibration" classname="test_lpf_cal"><failure message="final trim 00000"/></testcase>'
SKIPPED = '<testcase name="test_trial_phases" classname="test_lpf_cal"><skipped/></testcase>'


def results(*cases):
    return f'<testsuites name="results"><testsuite name="all">{"".join(cases)}</testsuite></testsuites>'


def bench(monkeypatch, tmp_path, text):
    def simulate(work, path, log):
        log.write_text("")
        if text is not None:
            path.write_text(text)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_tb, "simulate", simulate)
    return logic_tb.main()


@pytest.mark.parametrize("text", [None, "", "<testsuites><testsuite>", results(), "not xml at all"])
def test_bench_without_results_fails(monkeypatch, tmp_path, capsys, text):
    assert bench(monkeypatch, tmp_path, text) == 1
    assert "failures =" not in capsys.readouterr().out


def test_stale_results_are_not_read(monkeypatch, tmp_path, capsys):
    (tmp_path / "results.xml").write_text(results(PASSED))
    assert bench(monkeypatch, tmp_path, None) == 1
    assert "failures =" not in capsys.readouterr().out


def test_failed_and_skipped_tests_are_counted(monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, results(PASSED, FAILED, SKIPPED)) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == "failures = 2"
    assert "FAIL test_recalibration: final trim 00000" in printed


def test_simulator_stop_fails(monkeypatch, tmp_path, capsys):
    def simulate(work, path, log):
        path.write_text(results(PASSED))
        raise SystemExit(2)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_tb, "simulate", simulate)
    assert logic_tb.main() == 1
    assert "failures =" not in capsys.readouterr().out


@pytest.mark.parametrize("stdout, code", [("", 1), ("unknown_outputs = 0\nunknown_outputs = 0\n", 1), ("unknown_outputs = 3\n", 0)])
def test_reset_figure_is_required(monkeypatch, tmp_path, capsys, stdout, code):
    def run(command, work):
        return subprocess.CompletedProcess(command, 0, stdout=stdout, stderr="")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_reset, "run", run)
    assert logic_reset.main() == code
    assert ("unknown_outputs = 3" in capsys.readouterr().out) == (code == 0)
