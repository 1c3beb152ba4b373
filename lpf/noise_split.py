"""Output noise of the noise bench split by device group and by kind, from a run of its deck with pts_per_summary."""

import re
import sys
from pathlib import Path

import numpy as np

from lpf import raw

THERMAL = {"idid", "igig", "ididedge", "thermal", "rbulk", "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell"}
FLICKER = {"flicker", "1overf"}
SHOT = {"ibd", "ibs", "igd", "igs"}

# first match wins
GROUPS = [
    ("pairs", r"xfilter\.x[ab]\.xm[ifq]\d"),
    ("PMOS loads", r"xfilter\.x[ab]\.xm[lp]\d"),
    ("NMOS sinks", r"xfilter\.x[ab]\.xm[sk]\d"),
    ("cmc fingers", r"xfilter\.x[ab]\.xmc\d"),
    ("booster", r"xfilter\.x[ab]\.xb[tam]\d"),
    ("fold bias", r"xfilter\.x[ab]\.xm[bn]\d"),
    ("CMFB amplifiers", r"xfilter\.xcm[ab]\."),
]


def sources(plot):
    """(instance, source, rms volts) of every entry that carries a source suffix; duplicates kept."""
    found = []
    for name, value in zip(plot.names, plot.data[0]):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if not name.startswith("onoise_total_"):
            continue
        instance, _, source = name[len("onoise_total_"):].rpartition("_")
        if source in THERMAL | FLICKER | SHOT:
            found.append((instance, source, abs(value)))
    return found


def group_of(instance):
    for group, pattern in GROUPS:
        if re.search(pattern, instance):
            return group
    return "others"


def kind_of(source):
    if source in FLICKER:
        return "flicker"
    if source in SHOT:
        return "shot"
    return "thermal"


def split(entries):
    """Power by group and by kind, and the total, in V^2."""
    groups, kinds = {}, {}
    for instance, source, rms in entries:
        power = rms ** 2
        groups[group_of(instance)] = groups.get(group_of(instance), 0.0) + power
        kinds[kind_of(source)] = kinds.get(kind_of(source), 0.0) + power
    return groups, kinds, sum(groups.values())


def report(path):
    plot = raw.read_one(path, "Integrated Noise")
    total = abs(plot["onoise_total"][0])
    groups, kinds, summed = split(sources(plot))
    if not summed or abs(np.sqrt(summed) / total - 1) > 0.01:
        raise SystemExit(f"{path}: the sources sum to {np.sqrt(summed) * 1e6:.2f} uVrms against {total * 1e6:.2f}")
    lines = [f"total = {total * 1e6:.2f} uVrms (sources {np.sqrt(summed) * 1e6:.2f})"]
    for name, power in sorted(groups.items(), key=lambda item: -item[1]):
        lines.append(f"  {name:16s} {100 * power / summed:5.1f} %  {np.sqrt(power) * 1e6:6.2f} uVrms")
    for name, power in sorted(kinds.items(), key=lambda item: -item[1]):
        lines.append(f"  {name:16s} {100 * power / summed:5.1f} %")
    return "\n".join(lines)


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(Path(path).parent.name)
        print(report(path))
