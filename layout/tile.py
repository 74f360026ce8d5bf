# kirtrim tile

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import LAYERS, Sheet, leaf_pins, read_leaf  # noqa: E402  (the helper module lies beside this script)

SOURCE = globals().get("dac", "build/gds/kirtrim.gds")
OUTPUT = globals().get("output", "build/gds/kirtrim_tile.gds")

# Copies by row from the bottom: name, column, turned upside down, mirrored left to right. A sits
# upside down under B, so that their bottom edges meet; B and C share their right edges; D stands
# on B and E on C; D and E abut as two copies in a row do.
COPIES = [("A", 0, 0, True, False),
          ("B", 0, 1, False, False), ("C", 1, 1, False, True),
          ("D", 0, 2, False, False), ("E", 1, 2, False, False)]
# The copies of a row join their VDD and VSS straps. VSS is one net, since every copy ties it to
# the substrate.
ROWS = {0: "VDD_A", 1: "VDD_BC", 2: "VDD_DE"}
# Mirror at the x axis, then turn: (upside down, mirrored left to right) -> transformation
TURNS = {(False, False): pya.DTrans(0, False, 0, 0), (True, False): pya.DTrans(0, True, 0, 0),
         (False, True): pya.DTrans(2, True, 0, 0), (True, True): pya.DTrans(2, False, 0, 0)}

sheet = Sheet("kirtrim_tile")
dac = read_leaf(sheet, SOURCE)
boundary = pya.Region(dac.begin_shapes_rec(sheet.layout.layer(*LAYERS["prBoundary"])))
if boundary.is_empty():
    raise SystemExit(f"tile: {SOURCE} has no outline on prBoundary")
outline = boundary.bbox().to_dtype(sheet.layout.dbu)
pins = leaf_pins(sheet, dac)

for name, column, row, upside_down, mirrored in COPIES:
    # Turn the copy, then move its outline to its place
    turn = TURNS[(upside_down, mirrored)]
    box = outline.transformed(turn)
    trans = pya.DTrans(column * outline.width() - box.left, row * outline.height() - box.bottom) * turn
    sheet.place(dac, trans)
    print(f"tile: copy {name} at column {column}, row {row}"
          f"{', upside down' if upside_down else ''}{', mirrored' if mirrored else ''}")

    # Label its ports in the tile's own cell, each under the copy's name and the supplies by row
    for port, places in pins.items():
        net = ROWS[row] if port == "VDD" else port if port == "VSS" else f"{port}_{name}"
        level, point = places[0]
        point = trans * point
        sheet.label(level, net, point.x, point.y)

sheet.write(OUTPUT)
