# kirtrim assembly

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import LABEL_DATATYPE, METAL, Sheet, leaf_pins, read_leaf, snap, wire  # noqa: E402  (the helper module lies beside this script)

FOLDER = globals().get("leaves", "build/gds")
OUTPUT = globals().get("output", "build/gds/kirtrim.gds")

# Channel between the core's top edge and the row of the other leaves, in um above the core
CHANNEL = 8.8
# Signal trunks along the channel on Metal4: height above the core's top edge, and width
TRUNK = 4
TRACKS = {"SUM": (1.6, 0.3), "DUMP": (2.15, 0.3), "VG": (2.95, 0.8), "VC": (4.05, 0.8), "VD": (4.85, 0.3),
          "IBP": (5.4, 0.3), "IREF": (5.95, 0.3), "VREF": (6.5, 0.3), "OUT": (7.05, 0.3)}
# Supply straps on Metal5 along the channel, below and above the signal trunks, so that the pads of
# their stacks never meet a trunk
STRAP = 5
SUPPLIES = {"VSS": (0.9, 1.4), "VDD": (8.0, 1.4)}
# Places along the core's top edge where its substrate ring rises to the VSS strap
CORE_VSS = [20.0, 80.0, 140.0, 200.0, 260.0, 360.0, 420.0]
# Gaps between leaves in the row
GAP = 2.0
# VG runs up the left side, outside the core and the replica
VG_WIDTH = 1.0
VG_X = -2.4
# Bit lines between the core's right edge and the drivers: Metal4 out of the core, then each on its
# own vertical Metal3 track at this pitch, then Metal2 into the driver
BIT_PITCH = 0.45
BIT_WIDTH = 0.2
BIT_OUT, BIT_TRACK = 4, 3
# The dump follower's and the OTA's ports leave their sides on Metal4 and turn down on Metal3 at
# this pitch, into the gap between the two
EXIT_PITCH = 0.6
EXIT_GAP = 2.0 + 12 * EXIT_PITCH
# Signal pins at the top edge, which faces the discriminator: Metal4 lines this wide, ending this far
# inside the outline (half of Mn.e), so that a stacked or mirrored neighbour's pin keeps the full space
PIN_WIDTH = 0.5
PIN_SETBACK = 0.12
# IREF, VREF and OUT rise in the gap between the bias and the dump follower, this far apart, and
# the code inputs beside the feedback at this pitch
PIN_GAP = 5.0
CODE_PITCH = 0.74

# Least distance of each layer's shapes from the outline: half the least space of the kit's layout
# rules (wide metal included), so that any neighbour that keeps the same distance is clear of it.
# NWell and nBuLay take their rules between different nets, since a stacked neighbour has its own
# VDD. Marker layers that carry no space rule of their own have none.
MARGINS = {(1, 0): 0.105, (5, 0): 0.125, (6, 0): 0.09, (7, 0): 0.155, (14, 0): 0.155, (28, 0): 0.21,
           (31, 0): 0.9, (32, 0): 1.6, (36, 0): 0.3, (44, 0): 0.43, (111, 0): 0.155,
           (8, 0): 0.11, (19, 0): 0.11, (10, 0): 0.12, (29, 0): 0.11, (30, 0): 0.12, (49, 0): 0.11,
           (50, 0): 0.12, (66, 0): 0.11, (67, 0): 0.12, (125, 0): 0.21, (126, 0): 0.82, (129, 0): 0.26,
           (5, 2): 0.0, (8, 2): 0.0, (40, 0): 0.0, (51, 0): 0.0, (52, 0): 0.0, (63, 0): 0.0, (128, 0): 0.0}

sheet = Sheet("kirtrim")
leaves = {name: read_leaf(sheet, os.path.join(FOLDER, f"{name}.gds"))
          for name in ("core", "replica", "bias", "drivers", "dump", "ota", "feedback")}
pins = {}


def place(name, rotation, left, bottom, mirror=False):
    """Place a leaf turned by rotation (a multiple of 90 degrees), or mirrored left to right, with
    its box's lower left corner at (left, bottom), and keep its pins in the top cell's coordinates"""
    cell = leaves[name]
    turn = pya.DTrans(2, True, 0, 0) if mirror else pya.DTrans(rotation // 90, False, 0, 0)
    box = cell.dbbox().transformed(turn)
    trans = pya.DTrans(snap(left - box.left, 0.005), snap(bottom - box.bottom, 0.005)) * turn
    sheet.place(cell, trans)
    print(f"kirtrim: {name} placed at ({left:.2f}, {bottom:.2f}), {box.width():.2f} um by {box.height():.2f} um")
    pins[name] = {net: [(level, trans * point) for level, point in places]
                  for net, places in leaf_pins(sheet, cell).items()}
    return cell.dbbox().transformed(trans)


def pin(name, port):
    """The first labelled place of a leaf's port: (level, point)"""
    if port not in pins[name]:
        raise SystemExit(f"kirtrim: {name} has no label {port}")
    return pins[name][port][0]


def track(net):
    height, width = {**TRACKS, **SUPPLIES}[net]
    return core.top + height, width


def connect(name, port, net=None, exit_x=None, leg=None, drop=None):
    """A leaf's port to its net's trunk or strap: straight down from the port, or first sideways on
    the leg metal to exit_x and then down, each part on its own metal"""
    net = net or port
    level, point = pin(name, port)
    y, width = track(net)
    width = min(width, 0.3)
    top = STRAP if net in SUPPLIES else TRUNK
    if exit_x is None:
        drop = drop or level
        if drop != level:
            sheet.stack(point.x, point.y, min(level, drop), max(level, drop))
        sheet.vline(drop, point.x, point.y, y, width)
        x = point.x
    else:
        leg = leg or level
        drop = drop or leg
        if leg != level:
            sheet.stack(point.x, point.y, min(level, leg), max(level, leg))
        wire(sheet, [point, pya.DPoint(exit_x, point.y), pya.DPoint(exit_x, y)], [leg, drop], width)
        x = exit_x
    if drop < top:
        sheet.stack(x, y, drop, top)
    return x


# Place the core at the bottom. Its gate line VG enters at its left end, VC and the steering
# outputs SUM and DUMP leave through its top edge, and the bit lines arrive at its right edge.
core = place("core", 0, 0, 0)

# Place the drivers upright in the row, above the sixteen bit tracks that rise beside the core's
# right edge. The drivers have no metal above Metal2, so the tracks run on over them to their pins,
# and their VSS line comes down just right of the last track.
bit_nets = [f"{kind}{bit}" for bit in range(8) for kind in ("DP", "DN")]
bit_left = core.right + 0.6
bit_right = bit_left + (len(bit_nets) - 1) * BIT_PITCH
drivers = place("drivers", 90, bit_right + 0.8 - leaves["drivers"].dbbox().height(), core.top + CHANNEL + 0.5)

# Place the row above the channel. The replica and bias sit above the core's left end, where VG
# enters, so that the gate line and the IREF node stay short. The feedback, the OTA and the dump
# follower sit above the core's right end, over SUM and DUMP, the follower mirrored so that its
# ports and the OTA's face each other across one gap: SUM and DUMP then stay short and leave the
# channel at its right end. The feedback is turned so that its ports face the channel.
row = core.top + CHANNEL
replica = place("replica", 0, core.left, row)
bias = place("bias", 0, replica.right + GAP, row)
feedback = place("feedback", 180, core.right - leaves["feedback"].dbbox().width(), row)
ota = place("ota", 0, feedback.left - GAP - leaves["ota"].dbbox().width(), row)
dump = place("dump", 0, ota.left - EXIT_GAP - leaves["dump"].dbbox().width(), row, mirror=True)

# Join each signal net: the drops from every leaf, then its trunk
places = {net: [] for net in TRACKS}
places["VSS"], places["VDD"] = [], []
for port in ("VC", "IREF", "VSS"):
    places[port].append(connect("replica", port))

# The bias has no metal above Metal2, so its ports drop on Metal3 over it. Those on its right
# edge lie too close for that, and leave on Metal4 to their own Metal3 verticals beyond it. VSS
# comes down its substrate ring on Metal1, where a via would sit on the ring's corner.
for port in ("VG", "IREF", "VDD"):
    places[port].append(connect("bias", port, drop=3))
places["VSS"].append(connect("bias", "VSS"))
for index, port in enumerate(("VD", "IBP", "VC")):
    places[port].append(connect("bias", port, exit_x=bias.right + 1.0 + index * EXIT_PITCH, leg=4, drop=3))

# The feedback's ports rise through its substrate ring on Metal2
for port in ("SUM", "OUT"):
    places[port].append(connect("feedback", port, drop=2))
places["VSS"].append(connect("feedback", "VSS"))

# The dump follower's and the OTA's ports leave on Metal4 and turn down on Metal3 into the gap,
# each on its own vertical. The OTA's inputs are SUM and VREF.
dump_ports = {"VSS": "VSS", "DUMP": "DUMP", "SUM": "SUM", "VG": "VG", "VD": "VD", "VDD": "VDD"}
ota_ports = {"VSS": "VSS", "OUT": "OUT", "INP": "VREF", "INN": "SUM", "IBP": "IBP", "VDD": "VDD"}
for index, (port, net) in enumerate(dump_ports.items()):
    places[net].append(connect("dump", port, net, exit_x=dump.right + 1.0 + index * EXIT_PITCH, leg=4, drop=3))
for index, (port, net) in enumerate(ota_ports.items()):
    places[net].append(connect("ota", port, net, exit_x=ota.left - 1.0 - index * EXIT_PITCH, leg=4, drop=3))

# Take the core's steering outputs and VC straight up from its top edge, on their own metals
for net in ("SUM", "DUMP", "VC"):
    places[net].append(connect("core", net))


# Run VG up the left side in one wide Metal2 line from the core's gate line to the replica's, and
# tap the trunk from it. The lead into the replica keeps the width of its gate line, which runs
# close above the replica's inner Metal2.
core_level, core_point = pin("core", "VG")
replica_level, replica_point = pin("replica", "VG")
corner = pya.DPoint(VG_X, replica_point.y)
wire(sheet, [core_point, pya.DPoint(VG_X, core_point.y), corner], [core_level, core_level], VG_WIDTH)
wire(sheet, [corner, replica_point], [replica_level])
sheet.stack(VG_X, track("VG")[0], core_level, TRUNK)
places["VG"].append(VG_X)

# Take IREF, VREF and OUT along their trunks to the gap between the bias and the dump follower, in
# the order of their tracks, so that each rises to the top edge without crossing a higher trunk
middle = (bias.right + dump.left) / 2
pin_x = {net: snap(middle + (index - 1) * PIN_GAP, 0.005) for index, net in enumerate(("IREF", "VREF", "OUT"))}
for net, x in pin_x.items():
    places[net].append(x)

for net in TRACKS:
    y, width = track(net)
    sheet.hline(TRUNK, min(places[net]), max(places[net]), y, width)

# Join each bit line: Metal4 out of the core's pin to its own vertical Metal3 track, then Metal2 into
# the driver's pin. Each lead crosses the others only on another metal.
for index, net in enumerate(sorted(bit_nets, key=lambda net: pin("drivers", net)[1].y)):
    x = bit_left + index * BIT_PITCH
    core_level, core_point = pin("core", net)
    driver_level, driver_point = pin("drivers", net)
    start = pya.DPoint(core.right - 0.15, core_point.y)
    sheet.stack(start.x, start.y, core_level, BIT_OUT)
    wire(sheet, [start, pya.DPoint(x, start.y), pya.DPoint(x, driver_point.y), driver_point],
         [BIT_OUT, BIT_TRACK, driver_level], BIT_WIDTH)

# Raise the core's substrate ring to the VSS strap at a few places clear of its outputs
vss_y = track("VSS")[0]
for x in CORE_VSS:
    sheet.vline(1, x, core.top - 0.1, vss_y)
    sheet.stack(x, vss_y, 1, STRAP)
    places["VSS"].append(x)

# Bring the drivers' VSS line down on Metal1 to its strap, and their VDD line up over their top end,
# left between the drivers and the feedback and back down on Metal5, clear of the bit tracks and of
# the code inputs that rise over the drivers
level, point = pin("drivers", "VSS")
sheet.vline(level, point.x, drivers.bottom + 0.5, vss_y)
sheet.stack(point.x, vss_y, level, STRAP)
places["VSS"].append(point.x)
level, point = pin("drivers", "VDD")
lead_y = drivers.top + 1.0
lead_x = snap((feedback.right + drivers.left) / 2, 0.005)
wire(sheet, [pya.DPoint(point.x, drivers.top - 0.5), pya.DPoint(point.x, lead_y), pya.DPoint(lead_x, lead_y)],
     [level, level])
sheet.stack(lead_x, lead_y, level, STRAP)
sheet.vline(STRAP, lead_x, lead_y, track("VDD")[0], 1.0)
places["VDD"].append(lead_x)


def outline(margins):
    """The box of every shape so far, each layer's grown by its margin"""
    layout, box = sheet.layout, pya.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = pya.Region(sheet.top.begin_shapes_rec(index))
        if info.datatype == LABEL_DATATYPE or region.is_empty():
            continue
        if (info.layer, info.datatype) not in margins:
            raise SystemExit(f"kirtrim: layer {info.layer}/{info.datatype} has no margin to the outline")
        grow = round(margins[(info.layer, info.datatype)] / layout.dbu)
        box += region.bbox().enlarged(grow, grow)
    return box.to_dtype(layout.dbu)


# Set the outline around every shape by its layer's margin. The pins below end at PIN_SETBACK, the
# margin of Metal4, and only the supply straps reach the outline, so that they join a neighbour's in
# a row.
box = outline(MARGINS)
top = box.top - PIN_SETBACK

# Raise IREF, VREF and OUT from their trunks to the top edge
for net, x in pin_x.items():
    sheet.rect(METAL[TRUNK], x - PIN_WIDTH / 2, track(net)[0] - 0.15, x + PIN_WIDTH / 2, top)
    sheet.label(TRUNK, net, x, top - 0.15)

# Take each code input out of the drivers' right side on Metal2, up to Metal4 beyond the bit tracks,
# and on its own Metal4 line up over the drivers to the top edge. The lower an input, the farther
# left its line, so that no input's lead meets another's line.
right = snap(box.right - PIN_SETBACK - PIN_WIDTH / 2, 0.005)
if right - 0.15 - 0.21 < bit_right + BIT_WIDTH / 2:
    raise SystemExit("kirtrim: the code inputs' vias would meet the bit tracks")
codes = sorted((pin("drivers", f"D{bit}") + (f"D{bit}",) for bit in range(8)), key=lambda item: -item[1].y)
for rank, (level, point, net) in enumerate(codes):
    x = right - rank * CODE_PITCH
    sheet.hline(level, point.x, right, point.y)
    sheet.stack(right, point.y, level, TRUNK)
    sheet.hline(TRUNK, x, right, point.y)
    sheet.rect(METAL[TRUNK], x - PIN_WIDTH / 2, point.y - 0.15, x + PIN_WIDTH / 2, top)
    sheet.label(TRUNK, net, x, top - 0.15)

# Check every shape against the outline, then run the supply straps across it
if outline(MARGINS) != box:
    raise SystemExit(f"kirtrim: shapes reach nearer the outline {box} than their margins")
print(f"kirtrim: {len(TRACKS)} trunks and {len(SUPPLIES)} supply straps in a {CHANNEL} um channel, "
      f"{len(bit_nets)} bit lines")
for net in SUPPLIES:
    y, width = track(net)
    sheet.rect(METAL[STRAP], box.left, y - width / 2, box.right, y + width / 2)
    sheet.label(STRAP, net, min(places[net]), y)
sheet.rect("prBoundary", box.left, box.bottom, box.right, box.top)

# Move the lower left corner of the outline to the origin, for the abstract, and write it
sheet.top.transform(pya.DTrans(-box.left, -box.bottom))
sheet.write(OUTPUT)
