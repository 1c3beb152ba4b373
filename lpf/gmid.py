"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept through ngspice with the kit's models."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from . import kit

LENGTHS_UM = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
WIDTH_UM = 4.0
CORNERS = {"tt": ("tt", 27.0), "slow": ("ss", 0.0), "fast": ("ff", 70.0)}
BOLTZMANN_OVER_Q = 8.617333e-5


def deck(device, process, temp, length_um):
    """One sweep of V_GS at |V_DS| = 0.6 V and V_SB = 0, for one length."""
    sign = 1 if device == "nmos" else -1
    probe = f"@n.xm1.nsg13_lv_{device}"
    saved = " ".join(f"{probe}[{name}]" for name in ("gm", "gds", "vth", "cgg", "ids"))
    lines = [f"* gm/ID sweep {device} L={length_um}u", *kit.model_lines(process), f".temp {temp}",
             "vg g 0 0", f"vd d 0 {sign * 0.6}",
             f"xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1",
             ".control", f"save {saved}", f"dc vg 0 {sign * 1.2} {sign * 0.005}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             f"wrdata sweep.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, length_um, folder):
    process, temp = CORNERS[corner]
    run_folder = Path(folder) / f"{device}_{corner}_l{length_um:g}"
    kit.run(deck(device, process, temp, length_um), run_folder, "sweep")
    rows = (run_folder / "sweep.txt").read_text().split("\n")
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    table = []
    for line in rows[1:]:
        words = line.split()
        if len(words) != 6:
            continue
        vgs, gm, gds, vth, cgg, ids = (abs(float(word)) for word in words)
        if ids <= 0 or gm <= 0:
            continue
        gm_id = gm / ids
        table.append({"vgs": vgs, "id": ids, "id_per_um": ids / WIDTH_UM, "gm_id": gm_id, "gm": gm, "gds": gds,
                      "gm_gds": gm / gds if gds else math.inf, "vth": vth, "cgg_per_um": cgg / WIDTH_UM,
                      "n_local": 1 / (thermal * gm_id)})
    if len(table) < 100:
        raise RuntimeError(f"{device} {corner} L={length_um}: the sweep gave only {len(table)} points")
    return table, thermal


def summary(table, thermal):
    """Slope factor from the peak of gm/ID, and the current density where gm/ID falls to 90 % of it."""
    peak = max(row["gm_id"] for row in table)
    slope = 1 / (thermal * peak)
    knee = next(row for row in table if row["gm_id"] < 0.9 * peak and row["vgs"] > 0.1)
    # Specific current per square from the EKV form gm*n*UT/I = 2/(1+sqrt(1+4 IC)) at the knee.
    ratio = knee["gm_id"] * slope * thermal
    inversion = ((2 / ratio - 1) ** 2 - 1) / 4
    return {"n": round(slope, 4), "gm_id_peak": round(peak, 3), "vth": round(table[-1]["vth"], 4),
            "i_spec_per_um": knee["id_per_um"] / inversion}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    facts = {}
    for device in ("nmos", "pmos"):
        for corner in CORNERS:
            for length in LENGTHS_UM:
                table, thermal = sweep(device, corner, length, out / "runs")
                name = f"{device}_{corner}_l{length:g}"
                with open(out / f"{name}.csv", "w", newline="") as stream:
                    writer = csv.DictWriter(stream, fieldnames=list(table[0]))
                    writer.writeheader()
                    writer.writerows(table)
                facts[name] = summary(table, thermal) | {"l_um": length, "w_um": WIDTH_UM, "ut": thermal}
    (out / "summary.json").write_text(json.dumps(facts, indent=1) + "\n")
    for name, fact in facts.items():
        print(f"{name:18s} n={fact['n']:.3f} gm/ID peak={fact['gm_id_peak']:.1f}/V vth={fact['vth']:.3f} "
              f"Ispec/um={fact['i_spec_per_um']:.3e}")


if __name__ == "__main__":
    sys.exit(main())
