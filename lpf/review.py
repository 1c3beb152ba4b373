"""Review runs that need a changed copy of the project: each applies its patch to a copy and compares."""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

R1_PATCH = "tests/review/r1_replica_offset.patch"
R5_PATCH = "tests/review/r5_vittoz_offset.patch"
R5_CORNERS = ("slow", "fast")


def _kit_parameter(name):
    """A .param of the kit's MOS mismatch file."""
    from lpf.kit import kit_root
    text = (kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    found = re.search(rf"^\.param\s+{name}\s*=\s*([-+.\deE]+)", text, re.MULTILINE)
    if not found:
        raise RuntimeError(f"the kit's mismatch file has no {name}")
    return float(found.group(1))


def vittoz_pair_sigma():
    """Threshold offset sigma of the Vittoz pair in volts, from the kit's A_VT.

    Each finger is 4u x 8u. M1 is four fingers in series, M2 four such strings in parallel, so their
    thresholds average over 4 and 16 fingers.
    """
    finger = _kit_parameter("sg13g2_lv_nmos_delvto_mm") / (4 * 8) ** 0.5
    return ((finger / 4 ** 0.5) ** 2 + (finger / 16 ** 0.5) ** 2) ** 0.5


def _copy(root, target):
    if target.exists():
        shutil.rmtree(target)
    files = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target / name)
    (target / "build").mkdir(exist_ok=True)
    for built in [*(root / "build").glob("*.vvp"), *(root / "build").glob("gds/*.gds")]:
        (target / built.relative_to(root)).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(built, target / built.relative_to(root))


def _sim(folder, benches, corner, extra=()):
    """Run signoff sim in folder and return its stdout, or fail with its end."""
    done = subprocess.run(["signoff", "sim", "signoff/lpf.toml", *benches, "--corner", corner, "--samples", "0",
                           *extra], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{folder}: signoff sim failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def _line_figures(stdout, prefix):
    """Figures of the output line that starts with prefix and a colon: name=value, ..."""
    line = next((line for line in stdout.splitlines() if line.startswith(f"{prefix}:")), "")
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line)}
    if not figures:
        raise RuntimeError(f"'{prefix}' gave no figures:\n{stdout[-2000:]}")
    return figures


def _figures(folder, bench, corner):
    return _line_figures(_sim(folder, [bench], corner), f"{bench} {corner}")


def _commit(root):
    return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                          text=True).stdout.strip()


def _patched(root, run, patch):
    """A copy of the project in build/review/RUN/changed with the run's patch applied."""
    changed = root / "build" / "review" / run / "changed"
    _copy(root, changed)
    subprocess.run(["patch", "-p1", "-s", "-i", str(root / patch)], cwd=changed, check=True)
    return changed


def run_r1(root, commit):
    plain = root / "build" / "review" / "r1" / "plain"
    _copy(root, plain)
    changed = _patched(root, "r1", R1_PATCH)
    with ThreadPoolExecutor(2) as pool:
        before, after = pool.map(lambda folder: _figures(folder, "calibrate", "tt"), (plain, changed))
    move = (after["f3db_hz"] / before["f3db_hz"] - 1) * 100
    met = abs(move) < 0.3
    text = ("# Review run R1\n\nCalibrated corner with a 1 mV offset forced into one replica pair device, against "
            f"none, bench calibrate at tt, with the core extracted from its layout and every other block from its "
            f"schematic (`make review-r1` on {commit}, patch {R1_PATCH}).\n\n"
            "| Copy | Code | Corner (Hz) |\n|---|---|---|\n"
            f"| plain | {before['code']:.0f} | {before['f3db_hz']:.1f} |\n"
            f"| with offset | {after['code']:.0f} | {after['f3db_hz']:.1f} |\n\n"
            f"The corner moved by {move:+.3f} %, against a bound of 0.3 %: {'met' if met else 'missed'}.\n")
    return text, met


def run_r5(root, commit):
    changed = _patched(root, "r5", R5_PATCH)
    sigma = vittoz_pair_sigma()
    offsets = [f"{k * 3 * sigma * 1e3:.3f}m" for k in (-1, 0, 1)]
    stdout = _sim(changed, ["core_dc", "calibrate"], ",".join(R5_CORNERS),
                  ["-j", str(len(offsets) * len(R5_CORNERS)), "--at", "r5_offset=" + ",".join(offsets),
                   # The offset is patched into the schematic, so the drawn core's extraction must not replace it.
                   "--schematic"])
    rows, inside = [], True
    for corner in R5_CORNERS:
        for offset in offsets:
            core = _swept_figures(stdout, "core_dc", corner, offset)
            calibrated = _swept_figures(stdout, "calibrate", corner, offset)
            inside &= 0 < calibrated["code"] < 31
            rows.append(f"| {corner} | {offset}V | {core['m1_vds_ut']:.2f} | {core['iref_na']:.2f} | "
                        f"{calibrated['code']:.0f} | {calibrated['f3db_hz']:.1f} |")
    text = ("# Review run R5\n\nThe Vittoz pair at -3, 0 and +3 sigma of its threshold offset, with sigma = "
            f"{sigma * 1e3:.3f} mV from the kit's A_VT over M1's 4 and M2's 16 fingers of 4u x 8u. Benches core_dc "
            f"and calibrate at slow and fast, from the schematic (`make review-r5` on {commit}, patch "
            f"{R5_PATCH}). A positive offset lowers M1's threshold against M2's.\n\n"
            "| Corner | Offset | M1 V_DS / UT | I_ref (nA, code 16) | Code found | Corner (Hz) |\n"
            "|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n\n"
            "The bound is a code found strictly inside 0 to 31, so that the trim range covers the offset: "
            f"{'met' if inside else 'missed'}.\n")
    return text, inside


def _volts(text):
    return float(text[:-1]) * 1e-3 if text.endswith("m") else float(text)


def _swept_figures(stdout, bench, corner, offset):
    """Figures of the line 'bench corner r5_offset=VALUE:' whose value equals offset."""
    for line in stdout.splitlines():
        found = re.match(rf"{bench} {corner} r5_offset=(\S+):", line)
        if found and abs(_volts(found.group(1)) - _volts(offset)) < 1e-9:
            return _line_figures(line, line[:found.end() - 1])
    raise RuntimeError(f"no {bench} line at {corner}, r5_offset={offset}:\n{stdout[-2000:]}")


RUNS = {"r1": run_r1, "r5": run_r5}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("--record", default="doc/records")
    args = parser.parse_args(argv)
    root = Path.cwd()
    # The commit is read before the run, so that edits made while it runs do not stamp the record.
    text, met = RUNS[args.run](root, _commit(root))
    Path(args.record).mkdir(parents=True, exist_ok=True)
    (Path(args.record) / f"{args.run}.md").write_text(text)
    print(text)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
