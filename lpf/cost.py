"""Solver cost of a sign-off run: each bench's CPU time, time points and Newton iterations, and each group's share."""

import argparse
import json
import re
import sys
from pathlib import Path

# Groups of the CPU allocation in CPU-minutes. A fault's runs count with the bench that it reruns.
GROUPS = (
    ("calibrate", ("calibrate",), 45),
    ("model", ("model",), 25),
    ("power-down", ("pd_current", "pd_wake", "pd_wake_long"), 12),
)
OTHER = ("every other bench and fault, pytest and signoff itself", 38)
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
    """Solver counts of one run folder, summed over the rusage files of every deck it ran."""
    cost = {"iterations": 0, "time_points": 0, "rejected": 0, "counted": False}
    for usage in sorted(Path(folder).rglob("rusage.txt")):
        for block in read_usage(usage):
            for key in ("iterations", "time_points", "rejected"):
                cost[key] += int(block[key])
        cost["counted"] = True
    return cost


def _run_of(folder, root):
    """The run folder (.../spec/BENCH/RUN) that holds folder, relative to root, or None."""
    try:
        parts = Path(folder).resolve().relative_to(Path(root).resolve()).parts
    except ValueError:
        return None
    for index in range(len(parts) - 2):
        if parts[index] == "spec":
            return Path(*parts[:index + 3])
    return None


def watched_cpu(watch, root):
    """{run folder relative to root: CPU seconds} from lpf.cpu_watch's record of every ngspice process."""
    cpu = {}
    for process in json.loads(Path(watch).read_text()):
        run = _run_of(process["folder"], root)
        if run is not None:
            cpu[run] = cpu.get(run, 0.0) + process["cpu_s"]
    return cpu


def bench_runs(root, watch=None):
    """{bench: [(label, cost)]} over every spec folder under root, the main run's and each fault's.

    A run's CPU seconds come from the watch record where one is given, and otherwise from the .cpu files
    that lpf.kit leaves beside the decks it runs; a run with neither has none.
    """
    cpu = watched_cpu(watch, root) if watch else {}
    benches = {}
    for spec in sorted(Path(root).rglob("spec")):
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                label = run.relative_to(root)
                cost = run_cost(run)
                if watch:
                    cost["cpu_s"] = cpu.get(label, 0.0)
                else:
                    timed = sorted(run.rglob("*.cpu"))
                    cost["cpu_s"] = (sum(sum(float(part) for part in path.read_text().split()) for path in timed)
                                     if timed else None)
                benches.setdefault(bench.name, []).append((str(label), cost))
    return benches


def group_of(bench):
    for name, members, _ in GROUPS:
        if bench in members:
            return name
    return OTHER[0]


def _seconds(value):
    return "" if value is None else f"{value:.0f}"


def report(root, watch=None, total_cpu_s=None):
    benches = bench_runs(root, watch)
    source = "CPU seconds of every ngspice process, sampled by lpf.cpu_watch" if watch else \
        "CPU seconds only where lpf.kit timed its own decks"
    lines = [f"Solver cost of the runs under {root} ({source})",
             f"{'bench':<16}{'runs':>6}{'CPU s':>10}{'longest s':>11}{'time points':>13}{'iterations':>12}"]
    groups = {name: 0.0 for name, _, _ in GROUPS}
    groups[OTHER[0]] = 0.0
    uncounted = []

    def spent(runs):
        return sum(cost["cpu_s"] or 0.0 for _, cost in runs)

    for bench, runs in sorted(benches.items(), key=lambda item: (-spent(item[1]), -sum(c["iterations"] for _, c in item[1]))):
        timed = [cost["cpu_s"] for _, cost in runs if cost["cpu_s"] is not None]
        cpu = sum(timed) if timed else None
        longest = max(timed) if timed else None
        points = sum(cost["time_points"] for _, cost in runs)
        iterations = sum(cost["iterations"] for _, cost in runs)
        uncounted += [label for label, cost in runs if not cost["counted"]]
        groups[group_of(bench)] += cpu or 0.0
        lines.append(f"{bench:<16}{len(runs):>6}{_seconds(cpu):>10}{_seconds(longest):>11}{points:>13}{iterations:>12}")
    if uncounted:
        lines.append(f"Runs that left no ngspice counts ({len(uncounted)}): " + ", ".join(uncounted))
    if not watch:
        return "\n".join(lines)

    lines += ["", f"{'group':<52}{'CPU min':>9}{'allocation':>12}"]
    for name, _, allocation in GROUPS:
        lines.append(f"{name:<52}{groups[name] / 60:>9.1f}{allocation:>12}")
    if total_cpu_s is None:
        lines.append(f"{'other ngspice runs':<52}{groups[OTHER[0]] / 60:>9.1f}{OTHER[1]:>12}")
    else:
        # the rest of make test: its other benches, the faults' and logic runs, pytest and signoff itself
        other = total_cpu_s - sum(groups[name] for name, _, _ in GROUPS)
        lines.append(f"{OTHER[0]:<52}{other / 60:>9.1f}{OTHER[1]:>12}")
        verdict = "within" if total_cpu_s / 60 <= BUDGET_MINUTES else "over"
        lines.append(f"{'make test':<52}{total_cpu_s / 60:>9.1f}{BUDGET_MINUTES:>12}  ({verdict} the budget)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="a signoff output folder, such as build/signoff/lpf")
    parser.add_argument("--watch", help="the record of lpf.cpu_watch taken over the same runs")
    parser.add_argument("--make-test-cpu", type=float, help="CPU seconds of the whole make test")
    args = parser.parse_args(argv)
    if not Path(args.root).is_dir():
        print(f"cost: no folder {args.root}", file=sys.stderr)
        return 1
    try:
        print(report(args.root, args.watch, args.make_test_cpu))
    except (ValueError, OSError, KeyError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
