# kirtrim core layout

import os
import sys

import pya

# Device sizes, as in the core schematic
UNIT_SECTIONS = 4
UNIT_W = 20.0
UNIT_L = 5.4
UNIT_NG = 2
CASCODE_FINGER_W = 1.0
CASCODE_L = 8.0
SWITCH_L = 0.13
SWITCH_W = {7: 2.0, 6: 1.0}
SWITCH_W_DEFAULT = 0.5
BITS = 8

# Cascode rows from the top, 16 fingers of one bit each, then bits 3 to 0 and the termination in one row
ROW_FINGERS = 16
ROW_BITS = [7, 6, 7, 5, 7, 6, 7, 4, 7, 6, 7, 5, 7, 6, 7, "low"]
LOW_ROW = [3, 2, 1, 0, "T"]
TIE_AFTER_ROWS = {3, 7, 11}

OUTPUT = globals().get("output", "build/gds/core.gds")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Sheet, ladder_section, section_bar, snap  # noqa: E402  (the helper module lies beside this script)

sheet = Sheet("core")
rect, label, hline, vline, via, stack, tie = sheet.rect, sheet.label, sheet.hline, sheet.vline, sheet.via, sheet.stack, sheet.tie


def Device(width, length, fingers):
    """One nmos PCell variant of the given size"""
    return sheet.device("nmos", width, length, fingers)


def ladder_units():
    """The 25 units in chain order: (name, source, drain)"""
    units, node = [], "VSS"
    for bit in range(BITS - 1, -1, -1):
        units += [(f"L{bit}sa", node, f"Ln{bit}s"), (f"L{bit}sb", f"Ln{bit}s", f"X{bit}")]
        if bit:
            units.append((f"L{bit}r", node, f"Ln{bit - 1}"))
            node = f"Ln{bit - 1}"
    return units + [("Lta", node, "Lnts"), ("Ltb", "Lnts", "XT")]


# Colour the ladder's nodes, a tree, so that every unit joins an upper-row node to a lower-row one
units = ladder_units()
upper = {"VSS": True}
for name, source, drain in units:
    upper[drain] = not upper[source]

# Ladder geometry. The sections are turned so that their fingers run across the rows, and every
# column of a row holds two sections, one near the centre (inner) and one beyond it (outer).
section = Device(UNIT_W, UNIT_L, UNIT_NG)
FW = section.width
H = section.length
STACK = H + 0.4
PITCH = FW + 1.3
BAR = min(2.0, (FW - 1.2) / 2)
COLUMNS = len(units) + 2
TIE_X = -0.52
assert UNIT_SECTIONS == 4 and UNIT_NG == 2, "the array is drawn for four sections of two fingers"

y_low = 0.6
t = y_low + STACK + H
y_high = t + 1.9
row_y = {"lower": y_low, "upper": y_high}
facing = {"lower": -1, "upper": 1}
edge = {"lower": t, "upper": y_high}
MIDDLE, LOCAL, X_TRACK = snap(0.5 * H), snap(STACK + 1.0), snap(STACK + 2.2)


def hx(column):
    return column * PITCH


def section_y(row, place):
    return row_y[row] + (STACK if (place == "outer") == (row == "upper") else 0)


def bar_x(column, side):
    """Left edge of the bar on the section's end strips or on its middle strip"""
    return hx(column) + (0.4 if side == "end" else FW - 0.4 - BAR)


def track_y(row, offset):
    """A track at offset from the row's edge next to the centre, going into the row"""
    return edge[row] + facing[row] * offset


# Place every unit as two stacks: sections a (outer) and b (inner) in column k of one row, c (inner)
# and d (outer) in column 26 - k of the other. Then a and d, and b and c, are point-symmetric pairs
# about the array centre, so every unit has its centroid there and a linear gradient in any
# direction moves all 25 units alike. Sections a and d have their drain side on the middle strip,
# where the kit's model puts it for two fingers, so the ladder nodes get the schematic's junction
# areas. Sections b and c are turned, so that each stack joins its two sections on one bar.
sections = []
for sequence, (name, source, drain) in enumerate(units):
    nodes = [source] + [f"{name}_m{index}" for index in range(1, UNIT_SECTIONS)] + [drain]
    source_row = "upper" if upper[source] else "lower"
    drain_row = "lower" if upper[source] else "upper"
    for letter, row, place, end, middle in (("a", source_row, "outer", nodes[0], nodes[1]),
                                            ("b", source_row, "inner", nodes[2], nodes[1]),
                                            ("c", drain_row, "inner", nodes[3], nodes[2]),
                                            ("d", drain_row, "outer", nodes[3], nodes[4])):
        column = sequence + 1 if row == "upper" else COLUMNS - 2 - sequence
        sections.append({"name": name + letter, "row": row, "place": place, "column": column,
                         "nets": {"end": end, "middle": middle}, "cross": nodes[2], "jog": sequence})
active = list(sections)

# Check both pairs of every unit against the array centre, by the sum of their origins
pair_sum = (hx(COLUMNS - 1), y_low + y_high + STACK)
for sequence in range(len(units)):
    origins = {item["name"][-1]: (hx(item["column"]), section_y(item["row"], item["place"]))
               for item in active if item["jog"] == sequence}
    for first, second in ("ad", "bc"):
        assert all(abs(origins[first][axis] + origins[second][axis] - pair_sum[axis]) < 1e-6 for axis in (0, 1)), \
            f"sections {first} and {second} of unit {sequence} are not point-symmetric"

for row in row_y:
    for column in (0, COLUMNS - 1):
        for place in ("inner", "outer"):
            sections.append({"row": row, "place": place, "column": column, "nets": None})

print(f"core: {len(sections)} ladder sections of {UNIT_W:g}/{UNIT_L:g} um, the dummies included, "
      f"in two rows of {COLUMNS} columns of two")
for item in sections:
    x, y = hx(item["column"]), section_y(item["row"], item["place"])
    strap_low, strap_high = ladder_section(sheet, section, x, y, (x + TIE_X, x + PITCH + TIE_X), item["nets"] is None)
    if item["nets"] is None:
        continue

    # Run the gate strap on Metal1 through the column, and take it to VG beyond the active edge
    via_y = edge[item["row"]] - facing[item["row"]] * 0.445
    low, high = sorted((y, section_y(item["row"], "inner")))
    if item["place"] == "inner":
        rect("Metal1", x + FW + 0.22, strap_low if item["row"] == "lower" else strap_high, x + FW + 0.38, via_y)
        rect("Metal1", x + FW + 0.155, via_y - 0.145, x + FW + 0.445, via_y + 0.145)
        via(1, x + FW + 0.3, via_y)
    else:
        rect("Metal1", x + FW + 0.22, low + strap_low - y, x + FW + 0.38, high + strap_high - y)

    # Join the end strips on the left Metal2 bar and the middle strip on the right one
    for side, parity in (("end", 0), ("middle", 1)):
        section_bar(sheet, section, bar_x(item["column"], side), BAR, y, parity)

    # Bridge the gap to the inner section on the bar that the two share
    if item["place"] == "outer":
        side = "middle" if item["name"].endswith("a") else "end"
        rect("Metal2", bar_x(item["column"], side), low + H - 0.2, bar_x(item["column"], side) + BAR, high + 0.2)

# Tie the substrate along the centre, and on each side a column left of every stack and the ring beyond
ring_low, ring_high = y_low - 0.6, y_high + STACK + H + 0.6
left_end, right_end = hx(0) + TIE_X - 0.18, hx(COLUMNS) + TIE_X + 0.18
tie(left_end, t + 0.77, right_end, t + 1.13)
for row, (inner, outer) in {"lower": (t + 1.13, ring_low), "upper": (t + 0.77, ring_high)}.items():
    for column in range(COLUMNS + 1):
        tie(hx(column) + TIE_X - 0.18, inner, hx(column) + TIE_X + 0.18, outer)
    tie(left_end, outer, right_end, outer + 0.36 if row == "lower" else outer - 0.36)

# Run VG along the centre, under the straps of both rows
rect("Metal2", left_end - 0.5, t + 0.3, right_end, y_high - 0.3)
label(2, "VG", left_end - 0.25, (t + y_high) / 2)


def pin(item, net):
    """Middle of the bar that carries net"""
    side = "end" if item["nets"]["end"] == net else "middle"
    return bar_x(item["column"], side) + BAR / 2


# Join each row's ladder nodes on one Metal3 track across the outer sections, and the ground node
# to the tie beside it
local = {}
for item in active:
    if item["place"] == "outer":
        net = item["nets"]["end" if item["name"].endswith("a") else "middle"]
        if not net.startswith("X"):
            local.setdefault((item["row"], net), []).append((item["column"], pin(item, net)))
for (row, net), pins in local.items():
    y = track_y(row, LOCAL)
    hline(3, min(x for _, x in pins), max(x for _, x in pins), y)
    for _, x in pins:
        via(2, x, y)
    if net == "VSS":
        tie_x = hx(min(column for column, _ in pins) + 1) + TIE_X
        stack(tie_x, y, 1, 3)
        rect("Metal1", tie_x - 0.145, y - 0.105, tie_x + 0.145, y + 0.105)

# Take the branch drains X on Metal5 tracks to Metal4 trunks beyond the right end of the array.
# Metal5 keeps them clear of the trunks' Metal3 landings from the cascodes.
X_NETS = ["XT"] + [f"X{bit}" for bit in range(BITS)]
x_trunk = {net: right_end + 1.0 + 0.6 * number for number, net in enumerate(X_NETS)}
trunk_span = {}
count = {"upper": 0, "lower": 0}
for item in active:
    drain = item["nets"]["middle"]
    if item["place"] == "outer" and drain.startswith("X"):
        y = track_y(item["row"], X_TRACK + 0.8 * count[item["row"]])
        count[item["row"]] += 1
        start = pin(item, drain)
        stack(start, y, 2, 5)
        hline(5, start, x_trunk[drain], y)
        via(4, x_trunk[drain], y)
        trunk_span.setdefault(drain, []).append(y)
print(f"core: branch drains on {count['upper']} upper and {count['lower']} lower Metal5 tracks")

# Cross the array with the units' middle nodes: a Metal4 stub from each inner section, a Metal5 jog
# between the two
centre_y = (t + y_high) / 2
for item in active:
    if item["place"] == "inner":
        x = bar_x(item["column"], "end" if item["nets"]["end"] == item["cross"] else "middle")
        x += 0.3 if item["row"] == "upper" else BAR - 0.3
        y = track_y(item["row"], MIDDLE)
        jog = centre_y + 0.6 * (item["jog"] - len(units) // 2)
        stack(x, y, 2, 4)
        vline(4, x, y, jog)
        via(4, x, jog)
        item["stub"] = x
for sequence in range(len(units)):
    ends = [item["stub"] for item in active if item["jog"] == sequence and "stub" in item]
    hline(5, min(ends), max(ends), centre_y + 0.6 * (sequence - len(units) // 2))

# Stack the cascode rows right of the X trunks, from the top of the ring down, with a tie row after
# every fourth
x_vc = x_trunk[X_NETS[-1]] + 0.8
cascode_x = x_vc + 0.7
rows, tie_rows, y = [], [], ring_high - 0.46
for number, bits in enumerate(ROW_BITS):
    members = LOW_ROW if bits == "low" else [bits]
    y_row = y - 2.03 - 0.5 * (len(members) - 1)
    x, devices = cascode_x, []
    for level, bit in enumerate(members):
        fingers = ROW_FINGERS if bits != "low" else 1 if bit == "T" else 2 ** bit
        device = Device(CASCODE_FINGER_W * fingers, CASCODE_L, fingers)
        devices.append((bit, device, x, level, len(members) - 1 - level))
        x += device.length + 0.6
    rows.append((y_row, devices))
    bottom = y_row - 0.55 - 0.5 * (len(members) - 1)
    if number in TIE_AFTER_ROWS or number == len(ROW_BITS) - 1:
        tie_rows.append(bottom - 0.46)
        y = bottom - 0.56
    else:
        y = bottom - 0.22
cascode_right = max(x0 + device.length for _, devices in rows for _, device, x0, _, _ in devices)
Y_NETS = [f"Y{bit}" for bit in range(BITS - 1, -1, -1)] + ["DUMP"]
y_trunk = {net: cascode_right + 1.0 + 0.6 * number for number, net in enumerate(Y_NETS)}

# Wire every cascode: sources down to a bus that runs left to its X trunk, drains up to a bus that
# runs right to its Y trunk. In the low row each device has a bus level of its own, counted so
# that no bus passes under or over the strips of another device.
vc_places = []
print(f"core: {sum(len(devices) for _, devices in rows)} cascode PCells in {len(rows)} rows of {CASCODE_FINGER_W:g}/{CASCODE_L:g} um fingers")
for y_row, devices in rows:
    for bit, device, x0, source_level, drain_level in devices:
        device.place(pya.DTrans(pya.DVector(x0, y_row)))
        source_net, drain_net = ("XT", "DUMP") if bit == "T" else (f"X{bit}", f"Y{bit}")
        source_y = y_row - 0.41 - 0.5 * source_level
        drain_y = y_row + 1.89 + 0.5 * drain_level
        sources = [x0 + centre for number, centre in enumerate(device.columns) if number % 2 == 0]
        drains = [x0 + centre for number, centre in enumerate(device.columns) if number % 2 == 1]
        for x in sources:
            rect("Metal1", x - 0.08, source_y - 0.14, x + 0.08, y_row + 0.5)
        for x in drains:
            rect("Metal1", x - 0.08, y_row + 0.5, x + 0.08, drain_y + 0.14)
        rect("Metal1", x_trunk[source_net] - 0.2, source_y - 0.14, max(sources) + 0.08, source_y + 0.14)
        rect("Metal1", min(drains) - 0.08, drain_y - 0.14, y_trunk[drain_net] + 0.2, drain_y + 0.14)
        stack(x_trunk[source_net], source_y, 1, 4)
        stack(y_trunk[drain_net], drain_y, 1, 4)
        trunk_span[source_net].append(source_y)
        trunk_span.setdefault(drain_net, []).append(drain_y)

        # Strap the gates above the active and run VC over the strap
        rect("GatPoly", x0 + device.gates[0][0], y_row + 1.1, x0 + device.gates[-1][1], y_row + 1.46)
        for low, high in device.gates:
            middle = x0 + (low + high) / 2
            rect("Cont", middle - 0.3, y_row + 1.2, middle - 0.14, y_row + 1.36)
            rect("Metal1", middle - 0.35, y_row + 1.17, middle + 0.24, y_row + 1.41)
            via(1, middle + 0.095, y_row + 1.29)
        rect("Metal2", x_vc - 0.25, y_row + 1.04, x0 + device.length, y_row + 1.54)
    via(2, x_vc, y_row + 1.29)
    vc_places.append(y_row + 1.29)
vline(3, x_vc, min(vc_places), max(vc_places))
label(3, "VC", x_vc, max(vc_places))

# Place the steering switches beside the Y trunks: MS mirrored with its drain on SUM at the left,
# MD with its drain on DUMP at the right, their sources joined between them
switches = {bit: Device(SWITCH_W.get(bit, SWITCH_W_DEFAULT), SWITCH_L, 1) for bit in range(BITS)}
switch = switches[0]
gate_x = sum(switch.gates[0]) / 2
x_ms = y_trunk["DUMP"] + 1.0 + switch.length
x_md = x_ms + 0.9
sum_x, dump_x = x_ms - switch.columns[1], x_md + switch.columns[1]
join_x = (x_ms - switch.columns[0] + x_md + switch.columns[0]) / 2
right_tie = dump_x + 0.9
pin_x = right_tie + 1.5
pairs = []
print(f"core: {2 * BITS} switches beside the cascode drains")
for number, bit in enumerate(range(BITS)):
    device = switches[bit]
    yc = rows[2 * number][0] + 0.5
    low, high = yc - device.width / 2, yc + device.width / 2
    device.place(pya.DTrans(pya.DVector(x_ms, low)) * pya.DTrans.M90)
    device.place(pya.DTrans(pya.DVector(x_md, low)))
    pairs.append((low, high))

    # Land both drains on their tracks and feed the joined sources from the Y trunk
    steps = max(1, int((device.width - 0.09) / 0.41))
    for x in (sum_x, dump_x):
        rect("Metal1", x - 0.105, low, x + 0.105, low + 0.29 + 0.41 * (steps - 1))
        for step in range(steps):
            via(1, x, low + 0.145 + 0.41 * step)
    rect("Metal1", x_ms - switch.columns[0] - 0.08, yc - 0.105, x_md + switch.columns[0] + 0.08, yc + 0.105)
    stack(join_x, yc, 1, 3)
    hline(3, y_trunk[f"Y{bit}"], join_x, yc)
    via(3, y_trunk[f"Y{bit}"], yc)
    trunk_span[f"Y{bit}"].append(yc)

    # Contact MS's gate above its active and MD's below, and take both to pins on Metal3
    for gate, pin_via, side, name in ((x_ms - gate_x, x_ms - switch.columns[0], 1, f"DP{bit}"),
                                      (x_md + gate_x, x_md + switch.columns[0], -1, f"DN{bit}")):
        base = high if side > 0 else low
        rect("GatPoly", gate - 0.15, base + side * 0.12, gate + 0.15, base + side * 0.48)
        rect("Cont", gate - 0.08, base + side * 0.25, gate + 0.08, base + side * 0.41)
        rect("Metal1", min(gate - 0.08, pin_via - 0.145), base + side * 0.2, max(gate + 0.08, pin_via + 0.145), base + side * 0.7)
        pin_y = base + side * 0.55
        stack(pin_via, pin_y, 1, 3)
        hline(3, pin_via, pin_x, pin_y)
        label(3, name, pin_x, pin_y)

# Bring the termination's drain to DUMP below the switches
dump_y = rows[-1][0] + 0.5
hline(3, y_trunk["DUMP"], dump_x, dump_y)
via(3, y_trunk["DUMP"], dump_y)
via(2, dump_x, dump_y)
trunk_span["DUMP"].append(dump_y)
top_pair = max(high for _, high in pairs)
vline(2, sum_x, min(low for low, _ in pairs), top_pair, width=0.2)
vline(2, dump_x, dump_y, top_pair, width=0.2)
label(2, "SUM", sum_x, top_pair)
label(2, "DUMP", dump_x, top_pair)

# Draw the trunks
for net, places in trunk_span.items():
    vline(4, x_trunk[net] if net in x_trunk else y_trunk[net], min(places), max(places))

# Tie the cascode and switch area to the ring: a top row, tie rows, a bottom row and the far side
bottom_tie = tie_rows[-1]
tie(right_end - 0.36, ring_high - 0.36, right_tie + 0.18, ring_high)
for y0 in tie_rows[:-1]:
    tie(right_end - 0.36, y0, cascode_right + 0.5, y0 + 0.36)
tie(right_end - 0.36, bottom_tie, right_tie + 0.18, bottom_tie + 0.36)
tie(right_tie - 0.18, bottom_tie, right_tie + 0.18, ring_high)
if bottom_tie < ring_low:
    tie(right_end - 0.36, bottom_tie, right_end, ring_low)
label(1, "VSS", left_end + 0.18, ring_low + 2.0)

# Draw the ties and write the cell
print(f"core: {len(sheet.ties)} substrate tie strips")
sheet.draw_ties()
sheet.write(OUTPUT)
