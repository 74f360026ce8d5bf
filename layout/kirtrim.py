# kirtrim assembly

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Sheet, leaf_pins, read_leaf, snap, wire  # noqa: E402  (the helper module lies beside this script)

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

# Run the two reference inputs out to the left edge, where they are labelled
for net in ("IREF", "VREF"):
    places[net].append(VG_X - 1.0)
    sheet.label(TRUNK, net, VG_X - 1.0, track(net)[0])

for net in TRACKS:
    y, width = track(net)
    sheet.hline(TRUNK, min(places[net]), max(places[net]), y, width)
sheet.label(TRUNK, "OUT", max(places["OUT"]), track("OUT")[0])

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

# Take the code inputs straight out of the drivers' right side on their own metal, to the edge
edge = drivers.right + 1.0
for bit in range(8):
    level, point = pin("drivers", f"D{bit}")
    wire(sheet, [point, pya.DPoint(edge, point.y)], [level])
    sheet.label(level, f"D{bit}", edge, point.y)

# Raise the core's substrate ring to the VSS strap at a few places clear of its outputs
vss_y = track("VSS")[0]
for x in CORE_VSS:
    sheet.vline(1, x, core.top - 0.1, vss_y)
    sheet.stack(x, vss_y, 1, STRAP)
    places["VSS"].append(x)

# Bring the drivers' VSS line down on Metal1 to its strap, and their VDD line up over their top end
# and back down on Metal5, clear of the bit tracks
level, point = pin("drivers", "VSS")
sheet.vline(level, point.x, drivers.bottom + 0.5, vss_y)
sheet.stack(point.x, vss_y, level, STRAP)
places["VSS"].append(point.x)
level, point = pin("drivers", "VDD")
lead_y = drivers.top + 1.0
sheet.vline(level, point.x, drivers.top - 0.5, lead_y)
sheet.stack(point.x, lead_y, level, STRAP)
sheet.vline(STRAP, point.x, lead_y, track("VDD")[0], 1.0)
places["VDD"].append(point.x)

print(f"kirtrim: {len(TRACKS)} trunks and {len(SUPPLIES)} supply straps in a {CHANNEL} um channel, "
      f"{len(bit_nets)} bit lines")
for net in SUPPLIES:
    y, width = track(net)
    sheet.hline(STRAP, min(places[net]), max(places[net]), y, width)
    sheet.label(STRAP, net, min(places[net]), y)

# Move the lower left corner of the whole DAC to the origin, for the abstract, and write it
box = sheet.top.dbbox()
sheet.top.transform(pya.DTrans(-box.left, -box.bottom))
sheet.write(OUTPUT)
