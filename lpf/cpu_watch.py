"""CPU time of every ngspice process while it runs, with its working folder, for the cost report."""

import argparse
import json
import os
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
PERIOD_S = 0.5


def sample(seen):
    """Add the CPU seconds so far of each running ngspice process to seen, keyed by pid and start time."""
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            stat = Path(entry.path, "stat").read_text()
            # the command name sits in parentheses and may hold spaces
            name = stat[stat.index("(") + 1:stat.rindex(")")]
            if name != "ngspice":
                continue
            fields = stat[stat.rindex(")") + 2:].split()
            cpu = (int(fields[11]) + int(fields[12])) / TICK
            key = f"{entry.name}:{fields[19]}"
            folder = seen[key]["folder"] if key in seen else os.readlink(Path(entry.path, "cwd"))
        except (OSError, ValueError, IndexError):
            continue
        seen[key] = {"folder": folder, "cpu_s": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="JSON file written when the watch is stopped by SIGTERM or SIGINT")
    args = parser.parse_args(argv)
    seen, stopping = {}, []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(True))
    while not stopping:
        sample(seen)
        time.sleep(PERIOD_S)
    sample(seen)
    Path(args.out).write_text(json.dumps(list(seen.values()), indent=0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
