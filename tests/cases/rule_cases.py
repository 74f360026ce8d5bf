#!/usr/bin/env python3
# Rule cases for layout/rules.py

import sys
from pathlib import Path

# Layer numbers of SG13G2
ACTIV, PSD = (1, 0), (14, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# The specification's spacing rules: (rule, layer, a line is wide above this width, run above which it holds, space)
SPACING = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
TIE_REACH = 20.0
STEP = 0.01
CELL = "case"

# Every case: (file name, rule, whether it passes)
CASES = [("LU.b_pass", "LU.b", True), ("LU.b_fail", "LU.b", False)]
CASES += [(f"{rule}_{kind}", rule, kind == "pass") for rule, *_ in SPACING for kind in ("pass", "fail")]


def write(folder, name, shapes):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"wrote {path}")


def tie_case(distance):
    """A 1 um tie and a 1 um wide N+ area beside it, whose far edge lies at distance from the tie"""
    return [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.03, -0.03, 1.03, 1.03)), (ACTIV, (distance, 0, 1 + distance, 1))]


def spacing_case(layer, width, run, space):
    """Two lines just wider than width, side by side over a run just above run"""
    line, length = width + STEP, run + STEP
    return [(METAL[layer], (0, 0, line, length)), (METAL[layer], (line + space, 0, 2 * line + space, length))]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    # Place the N+ area's far edge 0.1 um inside and outside the reach of the tie
    write(folder, "LU.b_pass", tie_case(TIE_REACH - 0.1))
    write(folder, "LU.b_fail", tie_case(TIE_REACH + 0.1))

    # Space the two lines at the limit and 0.01 um under it
    for rule, layer, width, run, space in SPACING:
        write(folder, f"{rule}_pass", spacing_case(layer, width, run, space))
        write(folder, f"{rule}_fail", spacing_case(layer, width, run, space - STEP))


if __name__ == "__main__":
    main()
