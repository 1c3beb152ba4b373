import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "lpf_cal.sv", ROOT / "tb" / "lpf_cal_reset.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def run(command, work):
    try:
        return subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {command[0]} did not run: {error}", file=sys.stderr)
        return None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset").resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "lpf_cal_reset.vvp"
    image.unlink(missing_ok=True)

    for command in (["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, SOURCES)],
                    ["vvp", "-n", str(image)]):
        done = run(command, work)
        if done is None:
            return 1
        (work / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            print(f"logic_reset: {command[0]} exited with {done.returncode}:\n{done.stderr}{done.stdout}", file=sys.stderr)
            return 1

    figures = FIGURE.findall(done.stdout)
    if len(figures) != 1:
        print(f"logic_reset: the testbench printed {len(figures)} lines 'unknown_outputs = N', see {work}/vvp.log",
              file=sys.stderr)
        return 1
    for line in done.stdout.splitlines():
        if line.endswith(")") and "output bits unknown" in line:
            print(line)
    print(f"unknown_outputs = {figures[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
