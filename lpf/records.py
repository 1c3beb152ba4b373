"""Records too long for CI: the calibrated corner over many mismatch samples, and the corner crossings."""

import argparse
import csv
import re
import statistics
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
MONTE_CARLO_SAMPLES = 16
# The sign-off run draws with signoff's own default seed; this record draws another set.
MONTE_CARLO_SEED = 2
TARGET_HZ = 10e3
SPECIFIED_HZ = (9400.0, 10600.0)

CROSSINGS = ("ss_bcs_cold", "ff_bcs_hot_low", "tt_wcs_cold", "tt_wcs_hot", "tt_bcs_cold", "tt_bcs_hot")
# The shortest bench of each block: core, distribution, stages with their CMFB, the whole filter,
# and the replica, comparator and logic in the calibrate run.
CROSSING_BENCHES = ("core_dc", "startup", "cmfb_loop", "ac_response", "thd", "power", "calibrate")


def _commit(root):
    return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                          text=True).stdout.strip()


def _sim_command(root, config, benches, corners, out, jobs, extra=()):
    """The signoff sim command line, with the run folder named from the project's root, as a record cites it."""
    out = Path(out)
    if out.is_absolute():
        out = out.relative_to(root)
    return ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", str(jobs),
            "--out", out.as_posix(), *extra]


def _signoff_sim(root, config, benches, corners, out, jobs, extra=()):
    command = _sim_command(root, config, benches, corners, out, jobs, extra)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if not done.stdout.strip():
        raise RuntimeError(f"signoff sim printed nothing (exit {done.returncode}):\n{done.stderr[-2000:]}")
    return done, " ".join(command)


def _post_figures(folder):
    """Figures that a run's post script printed, or the reason that there are none."""
    log = folder / "post.log"
    if not log.exists():
        run_log = folder / "run.log"
        tail = run_log.read_text().strip().splitlines()[-3:] if run_log.exists() else ["no run.log"]
        return None, "no post.log; run.log ends: " + " / ".join(tail)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+.\deE]+)$", log.read_text(), re.MULTILINE)}
    missing = {"code", "f3db_hz"} - set(figures)
    if missing:
        return None, f"post.log lacks {', '.join(sorted(missing))}: {log.read_text().strip()[-300:]}"
    return figures, ""


def _netlists(values_csv):
    """signoff's netlist label for each judged place ('schematic' while any block of the deck is one)."""
    if not values_csv.exists():
        return {}
    with open(values_csv, newline="") as handle:
        return {row["where"]: row["netlist"] for row in csv.DictReader(handle) if row["row"] == "corner_calibrated"}


def _sample_folders(bench_folder, corner):
    """The sample folders of one corner, in sample order. signoff numbers them from the seed on
    (seed 2 gives 20001, 20002, ...), so they are found, not assumed."""
    found = [(int(path.name.rsplit("_", 1)[1]), path) for path in bench_folder.glob(f"{corner}_sample_*")
             if path.name.rsplit("_", 1)[1].isdigit()]
    return [path for _, path in sorted(found)]


def _stamp(out, commit, command):
    """Writes which commit and command made a run folder, so that a record written again from it names them."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "made_by.txt").write_text(f"{commit}\n{command}\n")


def _made_by(out):
    stamp = out / "made_by.txt"
    if not stamp.exists():
        raise RuntimeError(f"{stamp} is missing, so the run that made {out} is not known")
    commit, command = stamp.read_text().splitlines()[:2]
    return commit, command


def monte_carlo(root, jobs, commit, simulate=True):
    out = root / "build" / "records" / "monte_carlo"
    if simulate:
        _, command = _signoff_sim(root, "signoff/lpf.toml", ["calibrate"], CORNERS, out, jobs,
                                  ["--samples", str(MONTE_CARLO_SAMPLES), "--seed", str(MONTE_CARLO_SEED)])
        # The commit was read before the run, so edits made while it ran do not stamp it.
        _stamp(out, commit, command)
    commit, command = _made_by(out)
    netlists = _netlists(out / "spec" / "values.csv")
    rows, summary, failures = [], [], 0
    for corner in CORNERS:
        folders = _sample_folders(out / "spec" / "calibrate", corner)
        if len(folders) != MONTE_CARLO_SAMPLES:
            failures += MONTE_CARLO_SAMPLES - len(folders)
            rows.append(f"| {corner} | | | | | failed: {len(folders)} sample folders instead of {MONTE_CARLO_SAMPLES} |")
        found = []
        for folder in folders:
            sample = folder.name.rsplit("_", 1)[1]
            figures, reason = _post_figures(folder)
            if figures is None:
                failures += 1
                rows.append(f"| {corner} | {sample} | | | | failed: {reason} |")
                continue
            corner_hz = figures["f3db_hz"]
            error = (corner_hz / TARGET_HZ - 1) * 100
            inside = SPECIFIED_HZ[0] <= corner_hz <= SPECIFIED_HZ[1]
            found.append(corner_hz)
            rows.append(f"| {corner} | {sample} | {figures['code']:.0f} | {corner_hz:.1f} | {error:+.2f} | "
                        f"{'inside' if inside else 'outside'} 9.4 to 10.6 kHz, "
                        f"{netlists.get(f'{corner} sample {sample}', 'netlist not named')} |")
        if found:
            outside = sum(not SPECIFIED_HZ[0] <= value <= SPECIFIED_HZ[1] for value in found)
            spread = statistics.stdev(found) if len(found) > 1 else 0.0
            summary.append(f"| {corner} | {len(found)} | {min(found):.1f} | {max(found):.1f} | "
                           f"{statistics.mean(found):.1f} | {spread:.1f} | {outside} |")
        else:
            summary.append(f"| {corner} | 0 | | | | | |")
    text = ("# Calibrated corner over mismatch samples\n\n"
            f"The calibrate bench at tt, slow and fast with {MONTE_CARLO_SAMPLES} mismatch samples a corner, drawn "
            f"with seed {MONTE_CARLO_SEED} (the sign-off run uses signoff's default seed), by `make monte-carlo` on "
            f"{commit}: `{command}`. signoff numbers the samples from the seed on. Each corner is the calibrate "
            "bench's figure f3db_hz at the code that the logic found. The last column ends with signoff's netlist "
            "label of the run, which reads 'schematic' while any block of the deck is simulated from its schematic; "
            "`make monte-carlo` builds build/gds first, so lpf_bias_core is simulated from its extracted layout, as in "
            "the sign-off run."
            + ("" if simulate else f" This record was written from those runs by `python3 -m lpf.records monte_carlo "
               f"--read-only` with lpf/records.py of {_commit(Path(__file__).resolve().parents[1])}.")
            + "\n\n"
            "| Corner | Samples run | Least (Hz) | Greatest (Hz) | Mean (Hz) | Sigma (Hz) | Outside 9.4 to 10.6 kHz |\n"
            "|---|---|---|---|---|---|---|\n" + "\n".join(summary) + "\n\n"
            f"{failures} of {len(CORNERS) * MONTE_CARLO_SAMPLES} sample runs failed.\n\n"
            "| Corner | Sample | Code | Corner (Hz) | From 10 kHz (%) | Result |\n|---|---|---|---|---|---|\n"
            + "\n".join(rows) + "\n")
    return text, failures == 0


def crossings(root, jobs, commit, simulate=True):
    out = root / "build" / "records" / "crossings"
    if not simulate:
        raise RuntimeError("the crossings record is read from signoff's printout, so it is written only by a run")
    done, command = _signoff_sim(root, "tb/crossings.toml", CROSSING_BENCHES, CROSSINGS, out, jobs,
                                 ["--samples", "0"])
    lines = done.stdout.splitlines()
    verdicts = [line[4:] for line in lines if line.startswith("row ")]
    sections, complete = [], bool(verdicts)
    for corner in CROSSINGS:
        mine = [line for line in lines if re.search(rf"\b{corner}\b", line) and not line.startswith("row ")]
        figures = [line for line in mine if re.match(rf"^\w+ {corner}:", line)]
        other = [line for line in mine if line not in figures]
        absent = [bench for bench in CROSSING_BENCHES if bench not in {line.split()[0] for line in figures}]
        complete &= not absent and not other
        section = [f"## {corner}", ""] + [f"- `{line}`" for line in figures]
        if absent:
            section += ["", f"Benches that printed no figures here: {', '.join(absent)}."]
        if other:
            section += ["", "Other lines:", ""] + [f"- `{line}`" for line in other]
        sections.append("\n".join(section))
    text = ("# Corner crossings\n\n"
            "Each block's shortest bench, run once at the crossings that the specification's ranges allow: slow "
            "transistors and cold with bcs passives at 1.08 V, fast transistors and hot at 1.08 V, and typical "
            "transistors against wcs and bcs passives at 0 C and 70 C (1.2 V). The corners are defined in "
            f"tb/crossings.toml. Run by `make crossings` on {commit}: `{command}`, without mismatch.\n\n"
            "## Rows\n\n"
            "The rows of signoff/lpf.toml, judged by signoff over the six crossings together, although most are "
            "signed off at tt, slow and fast only. Each line names the crossing where the row is worst.\n\n"
            + "\n".join(f"- {line}" for line in verdicts) + "\n\n"
            "The figures of each bench at each crossing follow, as signoff printed them.\n\n"
            + "\n\n".join(sections) + "\n")
    return text, complete


RECORDS = {"monte_carlo": monte_carlo, "crossings": crossings}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--folder", default="doc/records")
    parser.add_argument("--read-only", action="store_true",
                        help="write the record from the runs already in build/records, named by their made_by.txt")
    args = parser.parse_args(argv)
    root = Path.cwd()
    # The commit is read before the run, so that edits made while it runs do not stamp the record.
    text, complete = RECORDS[args.record](root, args.jobs, _commit(root), simulate=not args.read_only)
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    (Path(args.folder) / f"{args.record}.md").write_text(text)
    print(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
