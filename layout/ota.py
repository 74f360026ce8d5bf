# kirtrim OTA layout: the two-stage Miller OTA

import os
import sys

# Device sizes, as in the OTA schematic: (width, length, fingers)
TAIL = (4.0, 2.0, 1)        # MT
PAIR = (26.0, 5.0, 4)       # M1, M2
MIRROR = (10.0, 7.5, 1)     # M3a to M3d, M4a to M4d
SECOND = (24.0, 3.0, 4)     # M6
LOAD = (144.0, 3.0, 24)     # M7
RZ = (0.5, 270.0)           # rppd w, l
CC = 30.0                   # cap_cmim side

# RZ as four straight rppd pieces in series, which LVS joins into one; no bends
RZ_PIECES = 4
# Edge dummies: the pair's a finger of its width, the mirror's a 2 um finger of its width
PAIR_DUMMY = (PAIR[0] / PAIR[2], PAIR[1], 1)
MIRROR_DUMMY = (MIRROR[0], 2.0, 1)

OUTPUT = globals().get("output", "build/gds/ota.gds")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Sheet, snap  # noqa: E402
from block import Block, mim, nwell_tap, resistor_along_x, sub_tap  # noqa: E402

sheet = Sheet("ota")
block = Block(sheet)
rect = sheet.rect
X0 = 1.5

# RZ at the bottom: four pieces along x, joined at alternate ends, Y on the first piece's left end
# and NZ on the last one's, each on a Metal1 bus further left
piece = RZ[1] / RZ_PIECES
r_x = X0 + 6.0
pins = []
for number in range(RZ_PIECES):
    pins.append(resistor_along_x(sheet, "rppd", RZ[0], piece, r_x, 0.2 + 1.4 * number))
for number in range(RZ_PIECES - 1):
    side = 1 if number % 2 == 0 else 0
    x = pins[number][side]
    rect("Metal1", x - 0.13, pins[number][2] - 0.2, x + 0.13, pins[number + 1][2] + 0.2)
for number, net in ((0, "Y"), (RZ_PIECES - 1, "NZ")):
    x, _, y = pins[number]
    rect("Metal1", x - 2.4, y - 0.14, x + 0.13, y + 0.14)
    block.bus(net, x - 2.4, x, y, 1)
assert RZ_PIECES % 2 == 0, "both ends of RZ are taken from the left"
y_tie = snap(pins[-1][2] + 0.45 + 0.9)

# The NMOS row: the mirror A B B A A B B A between dummies (M3 is M3a to M3d, M4 is M4a to M4d, so
# their centroids meet), then M6
Y_N = snap(y_tie + 0.18 + 0.6 + 0.74)
mirror = [("DUMMY", MIRROR_DUMMY, ("VSS", "VSS", "VSS")), ("M3a", MIRROR, ("M3m3", "Z", "VSS")),
          ("M4a", MIRROR, ("M4m3", "Z", "VSS")), ("M4b", MIRROR, ("M4m2", "Z", "M4m3")),
          ("M3b", MIRROR, ("M3m2", "Z", "M3m3")), ("M3c", MIRROR, ("M3m", "Z", "M3m2")),
          ("M4c", MIRROR, ("M4m", "Z", "M4m2")), ("M4d", MIRROR, ("Y", "Z", "M4m")),
          ("M3d", MIRROR, ("Z", "Z", "M3m")), ("DUMMY", MIRROR_DUMMY, ("VSS", "VSS", "VSS")),
          ("M6", SECOND, ("OUT", "Y", "VSS"))]
n_row = block.row("nmos", Y_N, [(w, l, ng, nets, name) for name, (w, l, ng), nets in mirror], x=X0)

NETS = ["VSS", "NZ", "Y", "M3m3", "M4m3", "M3m2", "M4m2", "M3m", "M4m", "Z", "OUT", "INP", "INN", "TAIL", "IBP", "VDD"]
y_channel = snap(max(device.top for device in n_row) + 0.8)
y_ntap_low = snap(y_channel + block.channel_height(len(NETS)) + 1.0)

# The PMOS rows under one NWell, with a tap row below and above: the pair A B B A between dummies,
# M1 and M2 each as two halves of two fingers, then M7 and MT
half = (PAIR[0] / 2, PAIR[1], PAIR[2] // 2)
pair = [("DUMMY", PAIR_DUMMY, ("VDD", "VDD", "VDD")), ("M1", half, ("Y", "INP", "TAIL")),
        ("M2", half, ("Z", "INN", "TAIL")), ("M2", half, ("Z", "INN", "TAIL")),
        ("M1", half, ("Y", "INP", "TAIL")), ("DUMMY", PAIR_DUMMY, ("VDD", "VDD", "VDD"))]
y_p2 = snap(y_ntap_low + 0.18 + 0.8 + 0.74)
p2_row = block.row("pmos", y_p2, [(w, l, ng, nets, name) for name, (w, l, ng), nets in pair], x=X0)
y_p1 = snap(max(device.top for device in p2_row) + 1.0 + 0.74)
p1_row = block.row("pmos", y_p1, [(*LOAD, ("OUT", "IBP", "VDD"), "M7"), (*TAIL, ("TAIL", "IBP", "VDD"), "MT")], x=X0)
right = max(device.x + device.length for device in block.mos) + 1.0
right = max(right, pins[0][1] + 1.0)
y_ntap = snap(max(device.top for device in p1_row) + 0.8)
nwell_tap(sheet, block, X0 - 0.5, right - 0.5, y_ntap)
nwell_tap(sheet, block, X0 - 0.5, right - 0.5, y_ntap_low)
rect("NWell", X0 - 1.3, y_ntap_low - 0.8, right + 0.3, y_ntap + 0.8)
sub_tap(sheet, block, X0 - 0.5, right - 0.5, y_tie)
print(f"ota: {len(block.mos)} MOS PCells in three rows, the pair and mirror between dummies; "
      f"RZ in {RZ_PIECES} rppd pieces of {piece:g} um")


def trunk(net):
    return snap(y_channel + 0.3 + 0.6 * NETS.index(net))


# CC over the channel and the rows beside it: NZ on the bottom plate, OUT on the top plate
cap_x = snap((X0 + right) / 2 - CC / 2)
cap_y = snap(trunk("VDD") / 2 + trunk("VSS") / 2 - CC / 2)
mim(sheet, block, CC, cap_x, cap_y, trunk("NZ"), trunk("OUT"), "NZ", "OUT")

# Ports labelled on their trunks at the left
trunks = block.route(NETS, y_channel, X0, ports=("VDD", "VSS", "INP", "INN", "OUT", "IBP"))
assert all(abs(trunks[net] - trunk(net)) < 1e-6 for net in NETS)

sheet.draw_ties()
sheet.write(OUTPUT)
