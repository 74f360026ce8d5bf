# kirtrim feedback layout: the 64 kOhm rhigh resistor in two halves and Cf over them

import os
import sys

import pya

# Device sizes, as in the feedback schematic
R_W = 2.0
R_L = 45.05
CF_SIDE = 12.0

# Four equal strips side by side: a dummy, R1 (OUT to MID), R2 (MID to SUM) and a dummy, 0.9 um of
# poly space (0.5 um between their salicide blocks) between them. The dummies have both ends on VSS.
GAP = 0.9
PITCH = R_W + GAP
STRIPS = ["dummy", "R1", "R2", "dummy"]
RING = 1.2  # space from the outer strips' poly to the tie ring

OUTPUT = globals().get("output", "build/gds/feedback.gds")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Sheet  # noqa: E402  (the helper module lies beside this script)

sheet = Sheet("feedback")
rect, label, stack, tie = sheet.rect, sheet.label, sheet.stack, sheet.tie

resistor = sheet.pcell("rhigh", w=f"{R_W:g}u", l=f"{R_L:g}u", b=0, ps="0.18u")
pins = {"low": (-0.41, -0.15), "high": (R_L + 0.15, R_L + 0.41)}
x_of = {}
for number, name in enumerate(STRIPS):
    x = number * PITCH
    sheet.place(resistor, pya.DTrans(pya.DVector(x, 0)))
    if name != "dummy":
        x_of[name] = x + R_W / 2
right = (len(STRIPS) - 1) * PITCH + R_W
print(f"feedback: {len(STRIPS)} rhigh strips of {R_W:g} x {R_L:g} um, two of them dummies")

# Tie ring around the strips. Its Metal1 takes the dummies' ends.
ring_left, ring_right = -RING - 0.36, right + RING + 0.36
ring_low, ring_high = -0.61 - RING - 0.36, R_L + 0.61 + RING + 0.36
tie(ring_left, ring_low, ring_right, ring_low + 0.36)
tie(ring_left, ring_high - 0.36, ring_right, ring_high)
tie(ring_left, ring_low, ring_left + 0.36, ring_high)
tie(ring_right - 0.36, ring_low, ring_right, ring_high)
for number, name in enumerate(STRIPS):
    if name == "dummy":
        x = number * PITCH
        outer = ring_left + 0.2 if number == 0 else ring_right - 0.2
        for low, high in pins.values():
            rect("Metal1", min(outer, x + 0.02), low, max(outer, x + R_W - 0.02), high)
label(1, "VSS", ring_left + 0.18, R_L / 2)

# MID: the two halves joined at their lower ends
rect("Metal1", x_of["R1"] - R_W / 2 + 0.02, pins["low"][0], x_of["R2"] + R_W / 2 - 0.02, pins["low"][1])

# Cf over the strips, its MIM centred across them and ending below their upper ends. The bottom
# plate (Metal5) is SUM, the top plate (TopMetal1) OUT, as the schematic has them.
cap = sheet.pcell("cmim", w=f"{CF_SIDE:g}u", l=f"{CF_SIDE:g}u")
cap_x = right / 2 - CF_SIDE / 2
cap_y = R_L - 2.0 - CF_SIDE
sheet.place(cap, pya.DTrans(pya.DVector(cap_x, cap_y)))

# SUM: R2's upper end up a via stack onto a Metal5 tongue of the bottom plate
sum_y = R_L + 0.75
rect("Metal1", x_of["R2"] - 0.5, R_L + 0.15, x_of["R2"] + 0.5, sum_y + 0.4)
stack(x_of["R2"], sum_y, 1, 5)
rect("Metal5", x_of["R2"] - 0.5, cap_y + CF_SIDE, x_of["R2"] + 0.5, sum_y + 0.4)
label(1, "SUM", x_of["R2"], R_L + 0.28)

# OUT: R1's upper end up a via stack to a Metal5 pad beyond the plate, inside the tie ring, TopVia1 onto a TopMetal1
# tongue of the top plate
out_y = R_L + 0.9
rect("Metal1", x_of["R1"] - 0.5, R_L + 0.15, x_of["R1"] + 0.5, out_y + 0.4)
stack(x_of["R1"], out_y, 1, 5)
rect("Metal5", x_of["R1"] - 0.6, out_y - 0.6, x_of["R1"] + 0.6, out_y + 0.6)
rect("TopVia1", x_of["R1"] - 0.21, out_y - 0.21, x_of["R1"] + 0.21, out_y + 0.21)
rect("TopMetal1", x_of["R1"] - 0.9, cap_y + CF_SIDE - 1.0, x_of["R1"] + 0.9, out_y + 0.9)
label(1, "OUT", x_of["R1"], R_L + 0.28)

sheet.draw_ties()
sheet.write(OUTPUT)
