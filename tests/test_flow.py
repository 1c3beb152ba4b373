import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


# METRICS

def test_route_metrics_give_the_last_drc_count():
    path = CASES / "flow_route.json"
    assert run.count(run.read_json(path), "detailedroute__route__drc_errors", path) == 0


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.read_json(tmp_path / "6_report.json")


def test_garbled_metrics_file_fails():
    with pytest.raises(run.FlowError, match="not valid JSON"):
        run.read_json(CASES / "flow_report_garbled.json")


def test_missing_metric_fails():
    path = CASES / "flow_report_cut.json"
    metrics = run.read_json(path)
    assert run.number(metrics, "finish__timing__setup__ws", path) == pytest.approx(798.417)
    with pytest.raises(run.FlowError, match="no metric finish__timing__hold__ws"):
        run.number(metrics, "finish__timing__hold__ws", path)


def test_metric_that_is_not_a_number_fails():
    path = CASES / "flow_report_text.json"
    with pytest.raises(run.FlowError, match="not a finite number"):
        run.number(run.read_json(path), "finish__timing__setup__ws", path)


def test_fractional_drc_count_fails():
    with pytest.raises(run.FlowError, match="not a count"):
        run.count({"detailedroute__route__drc_errors": 1.5}, "detailedroute__route__drc_errors", "test")


# CORNER SLACKS

def test_corner_log_gives_setup_and_hold():
    path = CASES / "flow_slack.log"
    assert run.parse_worst_slacks(path.read_text(), path) == pytest.approx((799.2235, 0.0983))


@pytest.mark.parametrize("name", ["flow_slack_cut.log", "flow_slack_garbled.log",
                                  "flow_slack_unconstrained.log"])
def test_broken_corner_log_fails(name):
    path = CASES / name
    with pytest.raises(run.FlowError):
        run.parse_worst_slacks(path.read_text(), path)
