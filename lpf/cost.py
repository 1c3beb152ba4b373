"""Solver cost of a sign-off run: each bench's CPU time, time points and Newton iterations, and each group's share."""

import argparse
import re
import sys
from pathlib import Path

# Groups of the CPU allocation in CPU-minutes. A fault's runs count with the bench that it reruns.
GROUPS = (
    ("calibrate", ("calibrate",), 45),
    ("model", ("model",), 25),
    ("power-down", ("pd_current", "pd_wake", "pd_wake_long"), 12),
)
OTHER = ("every other bench and fault, pytest and the build", 38)
BUDGET_MINUTES = 120

FIELDS = {
    "analysis_s": "Total analysis time (seconds)",
    "iterations": "Total iterations",
    "time_points": "Transient timepoints",
    "rejected": "Rejected timepoints",
}


def read_usage(path):
    """Every block of an 'rusage all' file as a dict of FIELDS; a block that lacks one raises."""
    blocks, current = [], {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = re.match(r"^(.+?) = ([-+.\deE]+)\s*$", line.strip())
        if not match:
            continue
        for key, label in FIELDS.items():
            if match.group(1) == label:
                current[key] = float(match.group(2))
        if match.group(1) == "AC solve time":
            blocks.append(current)
            current = {}
    if current or not blocks:
        raise ValueError(f"{path}: an rusage block is cut off")
    for block in blocks:
        missing = set(FIELDS) - set(block)
        if missing:
            raise ValueError(f"{path}: an rusage block lacks {', '.join(sorted(missing))}")
    return blocks


def run_cost(folder):
    """CPU seconds and counts of one run folder, from its rusage files and the .cpu files of decks run by hand.

    A deck that signoff runs is timed by ngspice's own analysis time, which leaves out reading the netlist.
    A deck run through lpf.kit carries its whole process time in NAME.cpu, which then stands instead.
    """
    cost = {"cpu_s": 0.0, "iterations": 0, "time_points": 0, "rejected": 0, "counted": False}
    analysis = 0.0
    for usage in sorted(Path(folder).rglob("rusage.txt")):
        for block in read_usage(usage):
            analysis += block["analysis_s"]
            for key in ("iterations", "time_points", "rejected"):
                cost[key] += int(block[key])
        cost["counted"] = True
    timed = sorted(Path(folder).rglob("*.cpu"))
    if timed:
        cost["cpu_s"] = sum(sum(float(part) for part in path.read_text().split()) for path in timed)
    else:
        cost["cpu_s"] = analysis
    return cost


def bench_runs(root):
    """{bench: [(label, cost)]} over every spec folder under root, the main run's and each fault's."""
    benches = {}
    for spec in sorted(Path(root).rglob("spec")):
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                label = str(run.relative_to(root))
                benches.setdefault(bench.name, []).append((label, run_cost(run)))
    return benches


def group_of(bench):
    for name, members, _ in GROUPS:
        if bench in members:
            return name
    return OTHER[0]


def report(root, total_cpu_s=None):
    benches = bench_runs(root)
    lines = [f"Solver cost of the runs under {root}",
             f"{'bench':<16}{'runs':>6}{'CPU s':>10}{'longest s':>11}{'time points':>13}{'iterations':>12}"]
    groups = {name: 0.0 for name, _, _ in GROUPS}
    groups[OTHER[0]] = 0.0
    uncounted = []
    for bench, runs in sorted(benches.items(), key=lambda item: -sum(cost["cpu_s"] for _, cost in item[1])):
        cpu = sum(cost["cpu_s"] for _, cost in runs)
        longest = max(cost["cpu_s"] for _, cost in runs)
        points = sum(cost["time_points"] for _, cost in runs)
        iterations = sum(cost["iterations"] for _, cost in runs)
        uncounted += [label for label, cost in runs if not cost["counted"]]
        groups[group_of(bench)] += cpu
        lines.append(f"{bench:<16}{len(runs):>6}{cpu:>10.0f}{longest:>11.0f}{points:>13}{iterations:>12}")
    if uncounted:
        lines.append(f"Runs without solver counts ({len(uncounted)}), so not in the sums: " + ", ".join(uncounted))

    lines.append("")
    lines.append(f"{'group':<52}{'CPU min':>9}{'allocation':>12}")
    for name, _, allocation in GROUPS:
        lines.append(f"{name:<52}{groups[name] / 60:>9.1f}{allocation:>12}")
    if total_cpu_s is not None:
        other = total_cpu_s - sum(groups[name] for name, _, _ in GROUPS)
        lines.append(f"{OTHER[0]:<52}{other / 60:>9.1f}{OTHER[1]:>12}")
        verdict = "within" if total_cpu_s / 60 <= BUDGET_MINUTES else "over"
        lines.append(f"{'make test':<52}{total_cpu_s / 60:>9.1f}{BUDGET_MINUTES:>12}  ({verdict} the budget)")
    else:
        lines.append(f"{'other benches (ngspice only)':<52}{groups[OTHER[0]] / 60:>9.1f}{OTHER[1]:>12}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="+", help="signoff output folders, such as build/signoff/lpf")
    parser.add_argument("--make-test-cpu", type=float, help="CPU seconds of the whole make test")
    args = parser.parse_args(argv)
    status = 0
    for root in args.root:
        if not Path(root).is_dir():
            print(f"cost: no folder {root}", file=sys.stderr)
            status = 1
            continue
        try:
            print(report(root, args.make_test_cpu if root == args.root[0] else None))
        except ValueError as error:
            print(f"cost: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
