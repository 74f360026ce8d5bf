# kirtrim dump follower layout

import os
import sys

import pya

# Device sizes, as in the dump schematic: (width, length, fingers)
PAIR = (2.0, 8.0, 1)       # MFA, MFB
MIRROR = (2.0, 8.0, 1)     # MFC, MFD
TAIL = (4.0, 4.0, 1)       # MFTa, MFTb
SOURCE = (40.0, 4.0, 10)   # MFQ
SINK = (4.0, 2.0, 1)       # MFN
RFZ = (0.5, 50.0)          # rhigh w, l
CFC = 14.0                 # cap_cmim side

OUTPUT = globals().get("output", "build/gds/dump.gds")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Sheet, snap  # noqa: E402
from block import Block, nwell_tap, sub_tap  # noqa: E402

sheet = Sheet("dump")
block = Block(sheet)
rect = sheet.rect


def halves(size):
    """One device drawn as two parallel single-finger halves"""
    width, length, fingers = size
    assert fingers == 1
    return width / 2, length, 1


# The input pair and the mirror as two halves each, common-centroid A B B A between dummies, the
# mirror below the pair in the same columns
X0 = 1.5
pair_w, pair_l, _ = halves(PAIR)
mirror_w, mirror_l, _ = halves(MIRROR)
pair = [("DUMMY", ("VDD", "VDD", "VDD")), ("MFA", ("FA", "SUM", "FT")), ("MFB", ("FB", "DUMP", "FT")),
        ("MFB", ("FB", "DUMP", "FT")), ("MFA", ("FA", "SUM", "FT")), ("DUMMY", ("VDD", "VDD", "VDD"))]
mirror = [("DUMMY", ("VSS", "VSS", "VSS")), ("MFC", ("FA", "FB", "VSS")), ("MFD", ("FB", "FB", "VSS")),
          ("MFD", ("FB", "FB", "VSS")), ("MFC", ("FA", "FB", "VSS")), ("DUMMY", ("VSS", "VSS", "VSS"))]

# Rows from the bottom: RFZ lying along x, a substrate tie row, the NMOS row, the channel, the pair
# row and the PMOS source row, under one NWell with its tap row on top
Y_RFZ = 0.0
Y_TIE = 1.6
Y_N = 3.2
n_row = block.row("nmos", Y_N, [(mirror_w, mirror_l, 1, nets, name) for name, nets in mirror], x=X0)
n_row += block.row("nmos", Y_N, [(SINK[0], SINK[1], SINK[2], ("DUMP", "FA", "VSS"), "MFN")],
                   x=n_row[-1].x + n_row[-1].length + 1.0)
NETS = ["VSS", "FA", "FB", "DUMP", "FZ", "SUM", "VG", "FT", "FTm", "VD", "VDD"]
y_channel = snap(max(device.top for device in n_row) + 0.8)
y_p2 = y_channel + block.channel_height(len(NETS)) + 1.2 + 0.74
p2_row = block.row("pmos", y_p2, [(pair_w, pair_l, 1, nets, name) for name, nets in pair], x=X0)
y_p1 = max(device.top for device in p2_row) + 1.0 + 0.74
p1_row = block.row("pmos", y_p1, [(SOURCE[0], SOURCE[1], SOURCE[2], ("DUMP", "VD", "VDD"), "MFQ"),
                                  (TAIL[0], TAIL[1], TAIL[2], ("FTm", "VD", "VDD"), "MFTa"),
                                  (TAIL[0], TAIL[1], TAIL[2], ("FT", "VD", "FTm"), "MFTb")], x=X0)
right = max(device.x + device.length for device in block.mos) + 1.0
y_ntap = max(device.top for device in p1_row) + 0.8
nwell_tap(sheet, block, X0 - 0.5, right - 0.5, y_ntap)
rect("NWell", X0 - 1.3, y_p2 - 1.2, right + 0.3, y_ntap + 0.8)
sub_tap(sheet, block, X0 - 0.5, right - 0.5, Y_TIE)
print(f"dump: {len(block.mos)} MOS PCells in three rows, the pair and mirror in halves between dummies")

# RFZ along x under the tie row, from FA at its left end to FZ at its right end, with a Metal1 bus
# beyond each end
resistor = sheet.pcell("rhigh", w=f"{RFZ[0]:g}u", l=f"{RFZ[1]:g}u", b=0, ps="0.18u")
r_x = X0 + 1.5
sheet.place(resistor, pya.DTrans(pya.DVector(r_x + RFZ[1] + 0.2, Y_RFZ + 0.2)) * pya.DTrans.R90)
# after the turn the body runs from x = r_x + 0.2 to r_x + 0.2 + l, the pins lie beyond its ends
pin_y = Y_RFZ + 0.2 + RFZ[0] / 2
left_pin, right_pin = r_x + 0.2 - 0.28, r_x + 0.2 + RFZ[1] + 0.28
rect("Metal1", left_pin - 2.0, pin_y - 0.14, left_pin + 0.13, pin_y + 0.14)
rect("Metal1", right_pin - 0.13, pin_y - 0.14, right_pin + 2.0, pin_y + 0.14)
block.bus("FZ", left_pin - 2.0, left_pin, pin_y, 1)
block.bus("FA", right_pin, right_pin + 2.0, pin_y, 1)

# CFC over the devices and the channel: the bottom plate (DUMP) reaches its trunk on a Metal5
# tongue to the left, the top plate (FZ) on a TopMetal1 tongue to the right, TopVia1 and Via4
cap = sheet.pcell("cmim", w=f"{CFC:g}u", l=f"{CFC:g}u")
cap_x = (X0 + right) / 2 - CFC / 2
y_mid = y_channel + block.channel_height(len(NETS)) / 2
cap_y = y_mid - CFC / 2
sheet.place(cap, pya.DTrans(pya.DVector(cap_x, cap_y)))


def trunk(net):
    return snap(y_channel + 0.3 + 0.6 * NETS.index(net))


dump_x = cap_x - 0.6 - 1.5
rect("Metal5", dump_x - 0.3, trunk("DUMP") - 0.5, cap_x, trunk("DUMP") + 0.5)
sheet.via(4, dump_x, trunk("DUMP"))
fz_x = cap_x + CFC + 0.6 + 1.6
rect("TopMetal1", cap_x + CFC - 1.0, trunk("FZ") - 0.9, fz_x + 0.9, trunk("FZ") + 0.9)
rect("TopVia1", fz_x - 0.21, trunk("FZ") - 0.21, fz_x + 0.21, trunk("FZ") + 0.21)
rect("Metal5", fz_x - 0.6, trunk("FZ") - 0.6, fz_x + 0.6, trunk("FZ") + 0.6)
sheet.via(4, fz_x, trunk("FZ"))
# Ports labelled on their trunks at the left. VG reaches no device in the schematic, and is a
# labelled trunk of its own here.
block.extra = {"DUMP": [dump_x], "FZ": [fz_x], "VG": [X0 + 2.0]}
trunks = block.route(NETS, y_channel, X0, ports=("VDD", "VSS", "VG", "VD", "SUM", "DUMP"))
assert all(abs(trunks[net] - trunk(net)) < 1e-6 for net in NETS)

sheet.draw_ties()
sheet.write(OUTPUT)
