# kirtrim drivers layout

import os
import sys

import pya

# Device sizes, as in the drivers schematic (xschem/generate.py)
NMOS_W = 0.5
PMOS_W = 1.0
LENGTH = 0.13
BITS = 8

OUTPUT = globals().get("output", "build/gds/drivers.gds")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Sheet  # noqa: E402  (the helper module lies beside this script)

sheet = Sheet("drivers")
rect, label, via, tie = sheet.rect, sheet.label, sheet.via, sheet.tie

# Every bit is one slice of two inverters, D -> DN (a) and DN -> DP (b), the bits side by side from
# bit 7 at the left, so that all sixteen outputs see the same wiring. In each inverter the NMOS
# stands on the VSS tie row, the PMOS under the NWell tie row, one gate runs between the two, and
# the drains meet on a Metal1 column. The first inverter's output crosses the gap between the rows
# to the second one's gate contact.
nmos = sheet.device("nmos", NMOS_W, LENGTH)
pmos = sheet.device("pmos", PMOS_W, LENGTH)
SOURCE, DRAIN = nmos.columns
GATE = nmos.gates[0]
assert (SOURCE, DRAIN) == tuple(sorted(set(pmos.columns))) and GATE == pmos.gates[0], "the two PCells differ in their columns"

Y_NMOS = 1.0                     # NMOS active, above the VSS tie row
Y_PMOS = 2.9                     # PMOS active, in the NWell
Y_GATE = 1.9                     # centre of each gate contact, in the gap
Y_CROSS = 2.35                   # the first inverter's output on its way to the second gate
INVERTER = 1.6                   # from the first inverter to the second
SLICE = 3.2                      # from one bit to the next
WIDTH = BITS * SLICE
TIE_LOW = (0.0, 0.56)
TIE_HIGH = (4.6, 4.96)
NWELL_LOW = Y_PMOS - 0.31


def gate_contact(x, y_top):
    """A poly pad left of the gate at x (the PCell's origin), its contact and a Metal1 pad up to y_top"""
    rect("GatPoly", x + GATE[0], Y_NMOS + NMOS_W, x + GATE[1], Y_PMOS)
    rect("GatPoly", x + 0.0, Y_GATE - 0.15, x + GATE[1], Y_GATE + 0.15)
    rect("Cont", x + 0.07, Y_GATE - 0.08, x + 0.23, Y_GATE + 0.08)
    rect("Metal1", x + 0.0, Y_GATE - 0.15, x + 0.3, max(Y_GATE + 0.15, y_top))


def inverter(x, input_net, output_net, crossing):
    """One inverter at x; returns nothing, labels its input on Metal2 when it is a port"""
    nmos.place(pya.DTrans(pya.DVector(x, Y_NMOS)))
    pmos.place(pya.DTrans(pya.DVector(x, Y_PMOS)))
    # sources to the rails, drains joined across the gap
    rect("Metal1", x + SOURCE - 0.08, TIE_LOW[1] - 0.1, x + SOURCE + 0.08, Y_NMOS + 0.1)
    rect("Metal1", x + SOURCE - 0.08, Y_PMOS + PMOS_W - 0.1, x + SOURCE + 0.08, TIE_HIGH[0] + 0.1)
    rect("Metal1", x + DRAIN - 0.08, Y_NMOS, x + DRAIN + 0.08, Y_PMOS + PMOS_W)
    gate_contact(x, Y_CROSS + 0.1 if crossing else 0)


for number, bit in enumerate(range(BITS - 1, -1, -1)):
    x = number * SLICE + 0.5
    inverter(x, f"D{bit}", f"DN{bit}", crossing=False)
    inverter(x + INVERTER, f"DN{bit}", f"DP{bit}", crossing=True)
    # DN from the first drain column to the second gate's pad
    rect("Metal1", x + DRAIN - 0.08, Y_CROSS - 0.1, x + INVERTER + 0.3, Y_CROSS + 0.1)
    # ports on Metal2 pads: D over the first gate contact, DN and DP on their drain columns
    for net, px, py in ((f"D{bit}", x + 0.15, Y_GATE), (f"DN{bit}", x + DRAIN, Y_NMOS + 1.2 - 0.45),
                        (f"DP{bit}", x + INVERTER + DRAIN, Y_NMOS + 1.2 - 0.45)):
        via(1, px, py)
        if net != f"D{bit}":
            rect("Metal1", px - 0.15, py - 0.15, px + 0.15, py + 0.15)
        rect("Metal2", px - 0.15, py - 0.25, px + 0.15, py + 0.25)
        label(2, net, px, py)

# The PMOS row's implant and well, the VSS tie row below and the NWell tie row above
rect("pSD", 0.3, Y_PMOS - 0.3, WIDTH + 0.2, Y_PMOS + PMOS_W + 0.3)
rect("NWell", 0.0, NWELL_LOW, WIDTH + 0.5, TIE_HIGH[1] + 0.31)
tie(0.0, TIE_LOW[0], WIDTH + 0.5, TIE_LOW[1])
rect("Activ", 0.27, TIE_HIGH[0], WIDTH + 0.23, TIE_HIGH[1])
rect("Metal1", 0.27, TIE_HIGH[0] + 0.05, WIDTH + 0.23, TIE_HIGH[1] - 0.05)
position = 0.37
while position + 0.16 <= WIDTH + 0.13:
    rect("Cont", position, sum(TIE_HIGH) / 2 - 0.08, position + 0.16, sum(TIE_HIGH) / 2 + 0.08)
    position += 0.36
label(1, "VSS", 0.25, sum(TIE_LOW) / 2)
label(1, "VDD", 0.5, sum(TIE_HIGH) / 2)

sheet.draw_ties()
sheet.write(OUTPUT)
