import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SLACK = ROOT / "flow" / "corner_slack.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "lpf_cal"
VARIANT = "base"


class FlowError(Exception):
    pass


# REPORT PARSING

def parse_metrics(text, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not valid JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{source}: not a metrics object")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: metric {key} is {value!r}, not a finite number")
    return float(value)


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: metric {key} is {value!r}, not a count")
    return int(value)


def parse_worst_slacks(text, source):
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: expected one 'worst slack {side}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{source}: worst slack {side} reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}: worst slack {side} is {found[0]}, so no path is constrained")
        slacks[side] = value
    return slacks["max"], slacks["min"]


# FLOW

def make(flow_home, work, *targets, log=None):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", *targets]
    if log is None:
        result = subprocess.run(command, capture_output=True, text=True)
        output = result.stdout + result.stderr
    else:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True)
        output = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-30:])
        raise FlowError(f"make {' '.join(targets)} failed with exit code {result.returncode}:\n{tail}")
    return output


def flow_variables(flow_home, work, names):
    output = make(flow_home, work, "-s", *(f"print-{name}" for name in names))
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", output, re.MULTILINE)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"the flow does not set {name}")
        values[name] = found[0].split()
    return values


def read_json(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return parse_metrics(path.read_text(errors="replace"), path)


def corner_slacks(work, corner, liberty):
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    log = work / f"corner_slack_{corner}.log"
    environment = dict(os.environ, CORNER_LIBERTY=" ".join(liberty), RESULTS_DIR=str(results))
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_SLACK)],
                                stdout=stream, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner failed, see {log}")
    return parse_worst_slacks(text, log)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from an empty design folder, because make does not see a changed configuration.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    make(flow_home, work, "finish", log=work / "flow.log")

    # DRC: detailedroute__route__drc_errors in 5_2_route.json, the count after the last iteration
    route_json = work / "logs" / PLATFORM / DESIGN / VARIANT / "5_2_route.json"
    drc = count(read_json(route_json), "detailedroute__route__drc_errors", route_json)

    # Worst slacks of the final stage over both corners, from finish__timing__{setup,hold}__ws.
    # The metric does not name its corners, so each corner is also timed alone on 6_final.odb
    # with the SPEF and SDC of the final stage, and the worst of all is taken.
    report_json = work / "logs" / PLATFORM / DESIGN / VARIANT / "6_report.json"
    final = read_json(report_json)
    setup = [number(final, "finish__timing__setup__ws", report_json)]
    hold = [number(final, "finish__timing__hold__ws", report_json)]

    corners = flow_variables(flow_home, work, ["CORNERS"])["CORNERS"]
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"the flow's corners are {corners}, not slow and fast")
    libraries = flow_variables(flow_home, work, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    for corner in corners:
        corner_setup, corner_hold = corner_slacks(work, corner, libraries[f"{corner.upper()}_LIB_FILES"])
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"drc_violations = {drc}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
