# kirtrim replica layout

import os
import sys

import pya

# Device sizes, as in the replica schematic (xschem/generate.py)
UNIT_SECTIONS = 4
UNIT_W = 20.0
UNIT_L = 5.4
UNIT_NG = 2
REPLICA_N = 2
CASCODE_FINGERS = 256
CASCODE_FINGER_W = 1.0
CASCODE_L = 8.0
ROW_FINGERS = 16

OUTPUT = globals().get("output", "build/gds/replica.gds")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Sheet, ladder_section, section_bar  # noqa: E402  (the helper module lies beside this script)

sheet = Sheet("replica")
rect, label, hline, vline, via, stack, tie = sheet.rect, sheet.label, sheet.hline, sheet.vline, sheet.via, sheet.stack, sheet.tie


def replica_units():
    """The units in the schematic's order: (name, source, drain)"""
    units = []
    for string in range(REPLICA_N):
        nodes = ["VSS"] + [f"R{string}n{index}" for index in range(1, REPLICA_N)] + ["XR"]
        units += [(f"R{string}u{index}", nodes[index], nodes[index + 1]) for index in range(REPLICA_N)]
    return units


# Ladder geometry, as layout/core.py draws the ladder: each section turned so that its fingers run
# across the row, every column holds two sections one above the other, at the ladder's pitch, with a
# substrate tie column left of every column and a dummy column at each end of the row.
units = replica_units()
section = sheet.device("nmos", UNIT_W, UNIT_L, UNIT_NG)
FW = section.width
H = section.length
STACK = H + 0.4
PITCH = FW + 1.3
BAR = min(2.0, (FW - 1.2) / 2)
TIE_X = -0.52
COLUMNS = 2 * len(units) + 2
assert UNIT_SECTIONS == 4 and UNIT_NG == 2, "the row is drawn for four sections of two fingers"

# Cascode geometry: rows of 16 one-um fingers, as the core's cascode rows. The rows stand one above
# the other with their gates joined on poly into one stripe a finger, and their source and drain
# columns on Metal1 stripes, so the whole array has one gate strap (VC) below, the drain bus (IREF)
# above that, and the source bus (XR) on top, next to the ladder.
cascode = sheet.device("nmos", CASCODE_FINGER_W * ROW_FINGERS, CASCODE_L, ROW_FINGERS)
CASCODE_ROWS = CASCODE_FINGERS // ROW_FINGERS
ROW_PITCH = CASCODE_FINGER_W + 0.4
X0 = 0.9                                  # the cascode's left end, right of the left tie column
Y_TIE = (0.0, 0.36)                       # bottom tie row
Y_STRAP = 0.84                            # gate strap centre, under VC on Metal1
Y_DRAIN = 1.35                            # drain bus centre (IREF)
Y_ROW = 1.8                               # the lowest row's active
Y_SOURCE = Y_ROW + (CASCODE_ROWS - 1) * ROW_PITCH + CASCODE_FINGER_W + 0.45   # source bus centre (XR)
cascode_right = X0 + cascode.length

# The ladder row sits on the tie row above the source bus
ring_low = Y_SOURCE + 0.6
y_low = ring_low + 0.6
y_high = y_low + STACK
ring_high = y_high + H + 1.3
Y_VG = y_high + H + 0.48
X_LADDER = 0.7                            # the ladder's first column, its tie column at x = 0 to 0.36
right_end = X_LADDER + COLUMNS * PITCH + TIE_X + 0.18
outer_right = max(right_end, X0 + cascode.length + 0.9)


def hx(column):
    return X_LADDER + column * PITCH


def bar_x(column, side):
    """Left edge of the bar on the section's end strips or on its middle strip"""
    return hx(column) + (0.4 if side == "end" else FW - 0.4 - BAR)


# Place the units. Sections a and b of unit k stand in column k + 1, a below b, and c and d in the
# mirrored column 2 x units - k, c below d, so that a and d, and b and c, are point-symmetric about
# the row's centre and every unit has its centroid there, as in the core. a and b share their middle
# strip (the unit's first inner node), c and d their end strips (the third).
sections = []
for sequence, (name, source, drain) in enumerate(units):
    nodes = [source] + [f"{name}_m{index}" for index in range(1, UNIT_SECTIONS)] + [drain]
    first, second = sequence + 1, COLUMNS - 2 - sequence
    for letter, column, level, end, middle in (("a", first, "low", nodes[0], nodes[1]),
                                               ("b", first, "high", nodes[2], nodes[1]),
                                               ("c", second, "low", nodes[3], nodes[2]),
                                               ("d", second, "high", nodes[3], nodes[4])):
        sections.append({"name": name + letter, "column": column, "level": level,
                         "nets": {"end": end, "middle": middle}})
active = list(sections)

centre = (hx(0) + hx(COLUMNS - 1)) / 2, (y_low + y_high) / 2
for sequence in range(len(units)):
    origins = {item["name"][-1]: (hx(item["column"]), y_low if item["level"] == "low" else y_high)
               for item in active[4 * sequence:4 * sequence + 4]}
    for first, second in ("ad", "bc"):
        assert all(abs(origins[first][axis] + origins[second][axis] - 2 * centre[axis]) < 1e-6 for axis in (0, 1)), \
            f"sections {first} and {second} of unit {sequence} are not point-symmetric"

for column in (0, COLUMNS - 1):
    for level in ("low", "high"):
        sections.append({"column": column, "level": level, "nets": None})

print(f"replica: {len(sections)} ladder sections of {UNIT_W:g}/{UNIT_L:g} um, the dummies included, "
      f"in one row of {COLUMNS} columns of two")
pins = {}
for item in sections:
    x, y = hx(item["column"]), y_low if item["level"] == "low" else y_high
    strap_low, strap_high = ladder_section(sheet, section, x, y, (x + TIE_X, x + PITCH + TIE_X), item["nets"] is None)
    if item["nets"] is None:
        continue

    # Run the gate strap on Metal1 up the column to VG above the row
    if item["level"] == "low":
        rect("Metal1", x + FW + 0.22, strap_low, x + FW + 0.38, Y_VG)
        rect("Metal1", x + FW + 0.155, Y_VG - 0.15, x + FW + 0.445, Y_VG + 0.15)
        via(1, x + FW + 0.3, Y_VG)

    # Join the end strips on the left Metal2 bar and the middle strip on the right one
    for side, parity in (("end", 0), ("middle", 1)):
        left = bar_x(item["column"], side)
        section_bar(sheet, section, left, BAR, y, parity)
        pins.setdefault(item["nets"][side], []).append((item["level"], left + BAR / 2))

    # Bridge the gap to the upper section on the bar that the two share
    if item["level"] == "low":
        side = "middle" if item["name"].endswith("a") else "end"
        rect("Metal2", bar_x(item["column"], side), y + H - 0.2, bar_x(item["column"], side) + BAR, y_high + 0.2)

# VG along the top of the row, over the straps of the active columns
vg_left, vg_right = hx(1) + FW + 0.155, hx(COLUMNS - 2) + FW + 0.445
rect("Metal2", vg_left, Y_VG - 0.15, vg_right, Y_VG + 0.15)
label(2, "VG", vg_left + 0.5, Y_VG)

# Join the nets that leave a section on Metal3 tracks over the row, one track a net on each level,
# and cross between the levels on Metal4 at a place of the net's own. The inner nodes that a stack's
# bar already joins stay off the tracks.
level_y = {"low": y_low + 1.0, "high": y_high + 1.0}
shared = {net for net, places in pins.items() if len(places) == 1}
routed = {net: places for net, places in pins.items() if net not in shared and not net.endswith("_m1") and not net.endswith("_m3")}
count = {"low": 0, "high": 0}
tracks = {}
for net, places in routed.items():
    for level in sorted({level for level, _ in places}):
        tracks[(net, level)] = level_y[level] + 0.8 * count[level]
        count[level] += 1
jogs = {}
used = []
for net, places in routed.items():
    levels = {level for level, _ in places}
    if len(levels) == 2 or net == "XR":
        # a free place beside one of the net's bars, clear of every other jog
        for _, x in places:
            for offset in (-0.55, 0.55, 0.0):
                if all(abs(x + offset - other) > 0.7 for other in used):
                    jogs[net] = x + offset
                    used.append(x + offset)
                    break
            if net in jogs:
                break
for (net, level), y in tracks.items():
    xs = [x for where, x in routed[net] if where == level] + ([jogs[net]] if net in jogs else [])
    hline(3, min(xs), max(xs), y)
    for where, x in routed[net]:
        if where == level:
            via(2, x, y)
for net, x in jogs.items():
    ys = [tracks[(net, level)] for level in ("low", "high") if (net, level) in tracks]
    if net == "XR":
        ys.append(Y_SOURCE)
        stack(x, Y_SOURCE, 1, 4)
    for y in ys:
        if y != Y_SOURCE:
            via(3, x, y)
    vline(4, x, min(ys), max(ys))
# Name the strings' middle nodes and the units' inner nodes on their lower pieces. netgen matches
# them only up to its symmetries, so without names the extraction gives the inner nets made-up
# names, which the benches' operating point guesses cannot reach.
named = set()
for item in active:
    if item["level"] == "low":
        for side in ("end", "middle"):
            net = item["nets"][side]
            if net not in named and net != "VSS":
                label(2, net, bar_x(item["column"], side) + BAR / 2, y_low + H / 2)
                named.add(net)
print(f"replica: {count['low']} lower and {count['high']} upper Metal3 tracks, {len(jogs)} Metal4 jogs")

# Tie the ground node to the tie column beside its first bar
vss_y = tracks[("VSS", "low")]
vss_x = min(x for _, x in routed["VSS"])
tie_x = vss_x - 1.0 - 0.4 + TIE_X
stack(tie_x, vss_y, 1, 3)
rect("Metal1", tie_x - 0.145, vss_y - 0.105, tie_x + 0.145, vss_y + 0.105)
hline(3, tie_x, vss_x, vss_y)

# Tie columns left of every column and beyond the last, and the ring's top and bottom rows
for column in range(COLUMNS + 1):
    tie(hx(column) + TIE_X - 0.18, ring_low, hx(column) + TIE_X + 0.18, ring_high)
tie(0.0, ring_low, outer_right, ring_low + 0.36)
tie(0.0, ring_high - 0.36, right_end, ring_high)

# The cascode rows, their gates joined into one poly stripe a finger down to the strap
print(f"replica: cascode of {CASCODE_FINGERS} fingers of {CASCODE_FINGER_W:g}/{CASCODE_L:g} um in {CASCODE_ROWS} rows of {ROW_FINGERS}")
top_row = Y_ROW + (CASCODE_ROWS - 1) * ROW_PITCH
for row in range(CASCODE_ROWS):
    cascode.place(pya.DTrans(pya.DVector(X0, Y_ROW + row * ROW_PITCH)))
for low, high in cascode.gates:
    rect("GatPoly", X0 + low, Y_STRAP - 0.18, X0 + high, top_row + CASCODE_FINGER_W + 0.18)
    for step in range(int((high - low - 0.3) / 0.5)):
        x = X0 + low + 0.22 + 0.5 * step
        rect("Cont", x, Y_STRAP - 0.08, x + 0.16, Y_STRAP + 0.08)
rect("GatPoly", X0 + cascode.gates[0][0], Y_STRAP - 0.18, X0 + cascode.gates[-1][1], Y_STRAP + 0.18)
rect("Metal1", X0 + cascode.gates[0][0], Y_STRAP - 0.15, X0 + cascode.gates[-1][1], Y_STRAP + 0.15)

# Source and drain columns on Metal1 through all rows, the sources (even columns) up to the source
# bus, the drains (odd) down to the drain bus
columns = sorted(set(cascode.columns))
for number, centre_x in enumerate(columns):
    x = X0 + centre_x
    if number % 2 == 0:
        rect("Metal1", x - 0.08, Y_ROW, x + 0.08, Y_SOURCE)
    else:
        rect("Metal1", x - 0.08, Y_DRAIN, x + 0.08, top_row + CASCODE_FINGER_W)
rect("Metal1", X0 + columns[0] - 0.08, Y_SOURCE - 0.15, X0 + columns[-1] + 0.08, Y_SOURCE + 0.15)
rect("Metal1", X0 + columns[1] - 0.08, Y_DRAIN - 0.15, X0 + columns[-2] + 0.08, Y_DRAIN + 0.15)

# Ports on Metal2 at the left end: IREF on the drain bus, VC on the strap
for net, x, y in (("IREF", X0 + columns[3], Y_DRAIN), ("VC", X0 + cascode.gates[0][0] + 1.0, Y_STRAP)):
    via(1, x, y)
    rect("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    label(2, net, x, y)

# Tie the cascode: a bottom row and a column at each end up to the ladder's ring
tie(0.0, Y_TIE[0], outer_right, Y_TIE[1])
tie(0.0, Y_TIE[0], 0.36, ring_low + 0.36)
tie(outer_right - 0.36, Y_TIE[0], outer_right, ring_low + 0.36)
label(1, "VSS", 0.18, Y_TIE[1] + 1.0)

print(f"replica: {len(sheet.ties)} substrate tie strips")
sheet.draw_ties()
sheet.write(OUTPUT)
