import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "logic"
SOURCES = [ROOT / "rtl" / "lpf_cal.sv"]
TOPLEVEL = "lpf_cal"
TEST_MODULE = "test_lpf_cal"
SEED = 1
BENCH_LOGGER = "cocotb.lpf_cal"


def read_results(path):
    """[(test, None or the element that says why it missed)] from cocotb's results.xml. A skipped test is missed."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    outcomes = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError(f"{path}: a testcase without a name")
        missed = next((case.find(tag) for tag in ("failure", "error", "skipped") if case.find(tag) is not None), None)
        outcomes.append((name, missed))
    if not outcomes:
        raise ValueError(f"{path}: no test ran")
    return outcomes


def simulate(work, results, log):
    from cocotb_tools.runner import get_runner

    # The simulator's Python finds the test module through the runner's sys.path.
    sys.path.insert(0, str(BENCH))
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=work, timescale=("1ns", "1ps"),
                 always=True, log_file=log)
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=work, test_dir=work,
                seed=SEED, results_xml=str(results), log_file=log)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results, log = work / "results.xml", work / "cocotb.log"
    results.unlink(missing_ok=True)

    # Keep the simulator's own output in the log, because its tracebacks hold lines of the form name = value.
    try:
        simulate(work, results, log)
    except SystemExit as stop:
        print(f"logic_tb: the simulation stopped with {stop.code}, see {log}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"logic_tb: the simulation did not run: {error!r}, see {log}", file=sys.stderr)
        return 1

    try:
        outcomes = read_results(results)
    except ValueError as error:
        print(f"logic_tb: {error}, see {log}", file=sys.stderr)
        return 1

    for line in log.read_text(errors="replace").splitlines():
        words = line.split(None, 3)
        if len(words) == 4 and words[1:3] == ["INFO", BENCH_LOGGER]:
            print(words[3])
    failures = 0
    for name, missed in outcomes:
        if missed is None:
            print(f"PASS {name}")
        else:
            failures += 1
            message = (missed.get("message") or missed.text or missed.tag).strip().splitlines()
            print(f"FAIL {name}: {message[0] if message else missed.tag}")
    print(f"{len(outcomes)} tests in {results}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
