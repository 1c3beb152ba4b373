"""Two kit rules measured on a drawn layout: LU.b and the wide-metal spacing (M1.e/f, Mn.e/f, TM2.bR).

Layout rules of SG13G2, sections 5.16, 5.17, 5.25 and 7.2. Exit status 1 on a violation, 2 when the layout
or a layer it needs cannot be read.
"""

import argparse
import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
NEEDED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["Metal1"]}

LATCHUP_UM = 20.0
# (width above which a line is wide, parallel run above which the rule applies, least space), per layer
WIDE = {"Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
        "TopMetal2": [(5.0, 50.0, 5.0)]}
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE[name] = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]


class LayoutError(Exception):
    pass


def read(path, cell=None):
    """Flattened polygons of the top cell (or the named one), by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path} cannot be read: {error}") from error
    cells = library.top_level() if cell is None else [c for c in library.cells if c.name == cell]
    if len(cells) != 1:
        raise LayoutError(f"{path} has {len(cells)} matching top cells, expected one")
    shapes = {}
    for polygon in cells[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for name, key in NEEDED.items():
        if not shapes.get(key):
            raise LayoutError(f"layer {name} ({key[0]}/{key[1]}) has no shapes, so the rules cannot be measured")
    return shapes


def _merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def latchup(shapes, reach=LATCHUP_UM):
    """LU.b: the parts of N+ Activ outside NWell that lie farther than reach from a pSD tie outside NWell."""
    activ, psd, nwell = _merged(shapes.get(ACTIV, [])), _merged(shapes.get(PSD, [])), _merged(shapes.get(NWELL, []))
    outside = gdstk.boolean(activ, nwell, "not")
    ties = gdstk.boolean(outside, psd, "and")
    nplus = gdstk.boolean(outside, psd, "not")
    if not nplus:
        return []
    covered = gdstk.offset(ties, reach, join="round", tolerance=0.005) if ties else []
    far = gdstk.boolean(nplus, covered, "not")
    return [piece.bounding_box() for piece in far if piece.area() > 1e-4]


def wide_spacing(shapes):
    """Spaces beside wide lines that are below the rule over a parallel run above its length."""
    found = []
    for name, key in METALS.items():
        lines = _merged(shapes.get(key, []))
        for width, run, space in WIDE[name]:
            for index, line in enumerate(lines):
                wide = gdstk.offset(gdstk.offset(line, -(width / 2 + 0.001), join="miter"), width / 2 + 0.001,
                                    join="miter")
                if not wide:
                    continue
                reach = gdstk.offset(wide, space - 0.001, join="miter")
                others = lines[:index] + lines[index + 1:]
                for piece in gdstk.boolean(reach, others, "and"):
                    (x0, y0), (x1, y1) = piece.bounding_box()
                    if max(x1 - x0, y1 - y0) > run:
                        found.append((name, width, space, ((x0, y0), (x1, y1))))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        shapes = read(args.gds, args.cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    far = latchup(shapes)
    spacing = wide_spacing(shapes)
    for (x0, y0), (x1, y1) in far:
        print(f"LU.b: N+ Activ from ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) is over {LATCHUP_UM:g} um from a tie")
    for name, width, space, ((x0, y0), (x1, y1)) in spacing:
        print(f"{name}: space under {space:g} um beside a line wider than {width:g} um at ({x0:.2f}, {y0:.2f}) "
              f"to ({x1:.2f}, {y1:.2f})")
    drawn = ", ".join(name for name, key in METALS.items() if shapes.get(key))
    print(f"rules: LU.b {len(far)} violations; wide-metal spacing {len(spacing)} violations ({drawn} drawn)")
    return 1 if far or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
