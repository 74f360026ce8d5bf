#!/usr/bin/env python3
# kirtrim layout rules: LU.b and wide-metal spacing

import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers (the kit's layer map and KLayout deck)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LU.b of the kit's layout rules, section 7.2 (latch-up): every part of an N+ area in the substrate
# lies within this distance of a substrate tie
TIE_REACH = 20.0
CIRCLE_POINTS = 256

# Wide-metal spacing: (rule, layer, a line is wide above this width, the rule holds over a parallel run
# above this, least space), all in um. M1.e and M1.f are rules of section 5.16 (Metal1), Mn.e and Mn.f
# of section 5.17 (Metal2 to Metal5) and TM2.bR of section 5.25 (TopMetal2).
SPACING = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00))


def read(path, name):
    """The top cell, or an exit with a message when it cannot be read"""
    if not Path(path).is_file():
        sys.exit(f"rules: cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"rules: cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"rules: {path} has no cell {name}")
    return layout, cell


def place(box, layout):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def tie_reach(layout, cell):
    """LU.b: the parts of N+ areas outside NWell that lie farther than TIE_REACH from every substrate tie"""
    def region(number):
        return db.Region(cell.begin_shapes_rec(layout.layer(*number))).merged()

    # Derive the areas as the kit's deck does: N+ is Activ without pSD or nSD block, a tie is Activ under
    # pSD, and both count only in the substrate (outside NWell and PWell block)
    activ, psd = region(ACTIV), region(PSD)
    outside = region(NWELL) + region(PWELL_BLOCK)
    nplus = (activ - (psd + region(NSD_BLOCK))) - outside
    ties = (activ & psd) - outside
    print(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties")

    # Grow the ties by a polygon inscribed in the circle, so that no point is taken as closer than it is.
    # The sum is built as the ties, a band along each edge and a disc on each corner, which gives
    # KLayout's minkowski_sum a hundred times faster.
    radius = TIE_REACH / layout.dbu
    circle = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS))) for step in range(CIRCLE_POINTS)]
    reach = ties.dup()
    for edge in ties.edges().each():
        normal = db.DVector(-edge.dy(), edge.dx()) * (radius / edge.length())
        band = [edge.p1.to_dtype() + normal, edge.p2.to_dtype() + normal, edge.p2.to_dtype() - normal, edge.p1.to_dtype() - normal]
        reach.insert(db.Polygon([db.Point(round(point.x), round(point.y)) for point in band]))
        reach.insert(db.Polygon([edge.p1 + db.Vector(point.x, point.y) for point in circle]))
    reach.merge()
    far = nplus - reach
    return [f"LU.b Activ {ACTIV[0]}/{ACTIV[1]} N+ at {place(piece.bbox(), layout)}: "
            f"more than {TIE_REACH:g} um from a substrate tie" for piece in far.each()]


def wide_spacing(layout, cell, rule, name, width, run, space):
    """A space under the limit between a line wider than width and its neighbour, over a run above run"""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METALS[name]))).merged()
    if name == "TopMetal2":
        metal -= db.Region(cell.begin_shapes_rec(layout.layer(*INDUCTOR)))
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)

    # Measure every line against the wide ones as the kit's deck does, but unshielded: there each wide
    # line's own edge shields it, so that two wide lines too close pass
    found = metal.separation_check(wide, round(space / layout.dbu), min_projection=round(run / layout.dbu) + 1, shielded=False)
    places = sorted({place(pair.bbox(), layout) for pair in found.each()})
    print(f"{rule}: {wide.count()} {name} lines wider than {width:g} um, {len(places)} spaces under {space:g} um")
    return [f"{rule} {name} {METALS[name][0]}/{METALS[name][1]} at {where}: space under {space:g} um beside a "
            f"line wider than {width:g} um over a run above {run:g} um" for where in places]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: rules.py LAYOUT.gds TOPCELL")
    path, name = sys.argv[1:]
    print(f"rules: reading {path}, cell {name}")
    layout, cell = read(path, name)

    # Run every rule and list what each finds
    violations = tie_reach(layout, cell)
    for rule in SPACING:
        violations += wide_spacing(layout, cell, *rule)
    for violation in violations:
        print(f"FAIL {violation}")
    print(f"rules: {len(violations)} violations in {name}")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main()
