#!/usr/bin/env python3
# kirtrim LEF abstract

import sys
from pathlib import Path

import klayout.db as db

# SG13G2 metals by their LEF names, and the label datatype of the layout scripts
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
LABEL_DATATYPE = 25
BOUNDARY = (189, 4)
USE = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTION = {"OUT": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
# Obstructions are closed over gaps narrower than this, in um, which keeps the abstract short
CLOSING = 1.0


def um(value):
    return f"{value / 1000:.3f}"


def shapes(region, indent):
    """RECT lines for the boxes of a region, POLYGON lines for its other pieces"""
    lines = []
    for polygon in region.decompose_trapezoids_to_region().each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: lef.py LAYOUT CELL LEF")
    source, name, output = sys.argv[1:]
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"lef: {source} has no cell {name}")
    print(f"lef: reading {source}, cell {name}")

    # Take the size from the outline on prBoundary, which every shape must lie inside
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or cell.begin_shapes_rec(boundary).at_end():
        sys.exit(f"lef: {name} has no outline on prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")
    box = db.Region(cell.begin_shapes_rec(boundary)).bbox()
    if not box.contains(cell.bbox().p1) or not box.contains(cell.bbox().p2):
        sys.exit(f"lef: shapes of {name} reach outside its outline {box}")

    # Find each port's wire in the top cell: the piece of its metal under its label
    pins, taken = {}, {metal: db.Region() for metal in METALS}
    for metal, (number, datatype) in METALS.items():
        labels = layout.find_layer(number, LABEL_DATATYPE)
        shapes_layer = layout.find_layer(number, datatype)
        if labels is None or shapes_layer is None:
            continue
        own = db.Region(cell.shapes(shapes_layer)).merged()
        for text in cell.shapes(labels).each():
            if not text.is_text():
                continue
            point = db.Point(text.text.x, text.text.y)
            piece = own.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if piece.is_empty():
                sys.exit(f"lef: the label {text.text.string} has no {metal} of the top cell under it")
            pins.setdefault(text.text.string, {}).setdefault(metal, db.Region())
            pins[text.text.string][metal] += piece
            taken[metal] += piece

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} {um(box.left)} {um(box.bottom)} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for pin, metals in pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {DIRECTION.get(pin, 'INPUT')} ;", f"    USE {USE.get(pin, 'SIGNAL')} ;",
                  "    PORT"]
        for metal, region in metals.items():
            lines.append(f"      LAYER {metal} ;")
            lines += shapes(region.merged(), "        ")
        lines += ["    END", f"  END {pin}"]

    # Cover every other piece of metal, the leaves' included
    lines.append("  OBS")
    closing = int(CLOSING * 500)
    for metal, (number, datatype) in METALS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal_region = db.Region(cell.begin_shapes_rec(index)).merged()
        if metal_region.is_empty():
            continue
        cover = metal_region.sized(closing).sized(-closing) - taken[metal]
        lines.append(f"    LAYER {metal} ;")
        lines += shapes(cover, "      ")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines))
    print(f"lef: wrote {output}: {len(pins)} pins, {um(box.width())} um by {um(box.height())} um")


if __name__ == "__main__":
    main()
