# kirtrim bias layout

import os
import sys

import pya

# Device sizes, as in the bias schematic (xschem/bias.sch)
VARICAP = {"w": "9.74u", "l": "0.8u", "Nx": 10}
VARICAPS = 8
RZ = {"w": "0.5u", "l": "8.5u", "b": 15}          # rppd, 147 um of effective length in 16 segments
STACK_L = 5.4
STACKS = [("MV1", 3.3, ["net10", "net11", "net12"], "VP"),   # bottom row first; all gates on VG
          ("MB1", 2.6, ["net7", "net8", "net9"], "VD"),
          ("MB2", 2.9, ["net4", "net5", "net6"], "IBP"),
          ("MS", 9.6, ["net1", "net2", "net3"], "VG")]
MV2 = (3.0, 8.0, 3)                               # two halves of w=6u ng=6 in parallel, L 8 um
MF = (4.0, 4.0)
MPF = (4.0, 1.0)
MST = (0.5, 2.0)
MB1K = (0.5, 4.0)
MPB = (4.0, 4.0)
MP3 = (4.0, 2.0)
MP1 = (4.0, 4.0)
MP2 = (4.0, 4.0)

OUTPUT = globals().get("output", "build/gds/bias.gds")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Sheet  # noqa: E402  (the helper module lies beside this script)

sheet = Sheet("bias")
rect, label, hline, vline, via, stack, tie = sheet.rect, sheet.label, sheet.hline, sheet.vline, sheet.via, sheet.stack, sheet.tie


def m1_pad(x, y):
    """Metal1 under a Via1 on a contact column"""
    rect("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def via1_pad(x, y):
    """A Via1 with its Metal1 and Metal2 pads"""
    m1_pad(x, y)
    via(1, x, y)
    rect("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# The eight hv varicaps of the VG loop stand in two columns of four on the left, their wells (W) on
# VSS and their gates (G1, G2) on CZ. nBuLay needs 1.5 um between the columns.
cap = sheet.pcell("SVaricap", **VARICAP)
CAP_W, CAP_H = 22.05, 12.01
XV, YV, CAP_DX, CAP_DY = 0.9, 1.4, CAP_W + 1.05, CAP_H + 0.35
G_LOW, G_HIGH = (0.01, 0.27), (10.5, 10.76)       # the gate strips, bottom and top
W_PIN = (0.39, 5.385)                              # middle of the well pin
RING_TOP = YV + 3 * CAP_DY + 11.39 + 0.33
X_CZ = 11.0                                        # the column's CZ line over the varicaps
origins = []
for column in range(2):
    for row in range(VARICAPS // 2):
        x, y = XV + column * CAP_DX, YV + row * CAP_DY
        origins.append((column, row, x, y))
        sheet.place(cap, pya.DTrans(pya.DVector(x, y)))
        # the well pin up to Metal2
        via1_pad(x + W_PIN[0], y + W_PIN[1])
        rect("Metal1", x + 0.24, y + 4.9, x + 0.54, y + 5.87)
        # both gate strips up to the column's CZ line on Metal2
        for strip in (G_LOW, G_HIGH):
            via(1, x + X_CZ, y + sum(strip) / 2)
for row in range(VARICAPS // 2):
    y = YV + row * CAP_DY
    rect("Metal1", XV + 21.3, y + G_LOW[0], XV + CAP_DX + 0.9, y + G_LOW[1])
for column in range(2):
    x = XV + column * CAP_DX + W_PIN[0]
    vline(2, x, 0.18, YV + 3 * CAP_DY + W_PIN[1])
    via1_pad(x, 0.18)
    x = XV + column * CAP_DX + X_CZ
    vline(2, x, YV + sum(G_LOW) / 2, YV + 3 * CAP_DY + sum(G_HIGH) / 2)
label(1, "CZ", XV + 10.0, YV + G_LOW[0] + 0.13)

# The right-hand column of devices starts right of a tie column beside the varicaps
X = XV + 2 * CAP_DX - 1.05 + 1.35
TIE_MID = X - 0.72

# VC generator MV2 at the bottom: two rows of three 1 um fingers, their gates joined on poly into one
# stripe a finger up to the VC strap. Sources (columns 0 and 2) on VP, drains (1 and 3) on VC.
mv2 = sheet.device("nmos", MV2[0], MV2[1], MV2[2])
MV2_ROWS = (0.96, 2.36)
VC_STRAP = 3.84
for y in MV2_ROWS:
    mv2.place(pya.DTrans(pya.DVector(X, y)))
for low, high in mv2.gates:
    rect("GatPoly", X + low, MV2_ROWS[0] - 0.18, X + high, VC_STRAP + 0.18)
    for step in range(int((high - low - 0.3) / 0.5)):
        rect("Cont", X + low + 0.22 + 0.5 * step, VC_STRAP - 0.08, X + low + 0.38 + 0.5 * step, VC_STRAP + 0.08)
rect("GatPoly", X + mv2.gates[0][0], VC_STRAP - 0.18, X + mv2.gates[-1][1], VC_STRAP + 0.18)
X_VP, X_VD, X_IBP, X_VC = X + 24.0, X + 24.7, X + 25.4, X + 26.1
rect("Metal1", X + mv2.gates[0][0] + 0.11, VC_STRAP - 0.15, X_VC + 0.15, VC_STRAP + 0.15)
mv2_columns = sorted(set(mv2.columns))
for number, centre in enumerate(mv2_columns):
    x = X + centre
    if number % 2:
        rect("Metal1", x - 0.08, MV2_ROWS[0], x + 0.08, VC_STRAP)
    else:
        rect("Metal1", x - 0.08, MV2_ROWS[0], x + 0.08, MV2_ROWS[1] + MV2[0] / MV2[2])
        via1_pad(x, MV2_ROWS[0] + 0.5)
hline(2, X + mv2_columns[0], X_VP, MV2_ROWS[0] + 0.5)
label(2, "VP", X + mv2_columns[2], MV2_ROWS[0] + 0.5)
via1_pad(X_VC, VC_STRAP)

# The four stacks of four series sections, one row each, every section's diffusion shared with the
# next, and the gates of all sixteen joined on poly into one stripe a section up to the VG strap.
# The first column of every row is VSS, taken to the tie column on the left; the last is the
# stack's drain, on a Metal1 stub to its Metal2 line on the right, and the MS stack's is VG itself.
stack_rows, y = [], VC_STRAP + 0.66
for name, width, inner, drain in STACKS:
    section = sheet.device("nmos", width, STACK_L, 1)
    step = section.length - 0.3
    for index in range(4):
        section.place(pya.DTrans(pya.DVector(X + index * step, y)))
    stack_rows.append((name, width, inner, drain, y, section, step))
    y += width + 0.4
VG_STRAP = y - 0.4 + 0.48
gates = [(index * step + low, index * step + high) for index in range(4) for low, high in section.gates]
for low, high in gates:
    rect("GatPoly", X + low, stack_rows[0][4] - 0.18, X + high, VG_STRAP + 0.18)
    for number in range(int((high - low - 0.3) / 0.5)):
        rect("Cont", X + low + 0.22 + 0.5 * number, VG_STRAP - 0.08, X + low + 0.38 + 0.5 * number, VG_STRAP + 0.08)
rect("GatPoly", X + gates[0][0], VG_STRAP - 0.18, X + gates[-1][1], VG_STRAP + 0.18)
last = 3 * step + section.columns[-1]
rect("Metal1", X + 0.45, VG_STRAP - 0.15, X + last + 0.08, VG_STRAP + 0.15)
label(1, "VG", X + 2.0, VG_STRAP)
lines = {"VP": X_VP, "VD": X_VD, "IBP": X_IBP}
for name, width, inner, drain, y0, section, step in stack_rows:
    middle = y0 + width / 2
    # VSS to the tie column
    rect("Metal1", TIE_MID - 0.08, middle - 0.15, X + section.columns[0] + 0.08, middle + 0.15)
    # names of the inner nodes on their shared columns
    for index, net in enumerate(inner):
        label(1, net, X + index * step + section.columns[-1], middle)
    if drain == "VG":
        rect("Metal1", X + last - 0.08, y0 + width, X + last + 0.08, VG_STRAP)
    else:
        rect("Metal1", X + last - 0.08, middle - 0.15, lines[drain] + 0.15, middle + 0.15)
        via1_pad(lines[drain], middle)
vline(2, X_VP, MV2_ROWS[0] + 0.5, stack_rows[0][4] + stack_rows[0][1] / 2)

# The follower MF stands on the VG strap, its source on it
Y_TOP = VG_STRAP + 0.18 + 0.26 + 0.18      # active of the upper row
mf = sheet.device("nmos", *MF)
X_MF = X + 0.6
mf.place(pya.DTrans(pya.DVector(X_MF, Y_TOP)))
rect("Metal1", X_MF + mf.columns[0] - 0.08, VG_STRAP, X_MF + mf.columns[0] + 0.08, Y_TOP)

# MP3, MP1 and MP2 in one NWell on VDD, with its tap above them
Y_P = Y_TOP + 0.3
small = {}
for name, size, x in (("MP3", MP3, X + 10.4), ("MP1", MP1, X + 13.7), ("MP2", MP2, X + 19.0)):
    device = sheet.device("pmos", *size)
    device.place(pya.DTrans(pya.DVector(x, Y_P)))
    small[name] = (device, x)
rect("pSD", small["MP3"][1] - 0.18, Y_P - 0.3, small["MP2"][1] + MP2[1] + 0.86, Y_P + MP1[0] + 0.3)
TAP = (X + 13.7, Y_P + 5.4, X + 23.68, Y_P + 5.96)
rect("Activ", *TAP)
rect("Metal1", TAP[0] + 0.1, TAP[1] + 0.1, TAP[2] - 0.1, TAP[3] - 0.1)
position = TAP[0] + 0.2
while position + 0.16 <= TAP[2] - 0.2:
    rect("Cont", position, (TAP[1] + TAP[3]) / 2 - 0.08, position + 0.16, (TAP[1] + TAP[3]) / 2 + 0.08)
    position += 0.36
Y_VDD = (TAP[1] + TAP[3]) / 2

# MPB above the tap in the same NWell, which steps up on the right around it
X_MPB, Y_MPB = X + 16.6, Y_P + 6.7
mpb = sheet.device("pmos", *MPB)
mpb.place(pya.DTrans(pya.DVector(X_MPB, Y_MPB)))
rect("pSD", X_MPB - 0.18, Y_MPB - 0.3, X_MPB + mpb.length + 0.18, Y_MPB + MPB[0] + 0.3)
rect("NWell", small["MP3"][1] - 0.4, Y_P - 0.31, X + 24.0, TAP[3] + 0.34)
rect("NWell", X_MPB - 0.4, TAP[3] + 0.34, X + 24.0, Y_MPB + MPB[0] + 0.4)


def gate_pad(x, device, top, left, right):
    """Poly pad over the gate above the active, whose top is at top, with contacts, and Metal1 from
    left to right; returns the pad's middle"""
    low, high = device.gates[0][0], device.gates[-1][1]
    rect("GatPoly", x + low, top, x + high, top + 0.7)
    for number in range(int((high - low - 0.3) / 0.5)):
        rect("Cont", x + low + 0.22 + 0.5 * number, top + 0.35, x + low + 0.38 + 0.5 * number, top + 0.51)
    rect("Metal1", min(left, x + low + 0.17), top + 0.3, right, top + 0.56)
    return top + 0.43


# MF's gate (P) on a strap that runs right to the P column beside MPF
X_P = X + 9.67
mf_gate = gate_pad(X_MF, mf, Y_TOP + MF[0], X_MF + 0.6, X_P + 0.08)
# MP3 a diode on IBP, MP1 a diode on VD with MP2's gate
mp3, x3 = small["MP3"]
mp1, x1 = small["MP1"]
mp2, x2 = small["MP2"]
ibp_y = gate_pad(x3, mp3, Y_P + MP3[0], x3 + 0.8, x3 + mp3.columns[-1] + 0.08)
vd_y = gate_pad(x1, mp1, Y_P + MP1[0], x1 + 0.8, x2 + 4.0)
gate_pad(x2, mp2, Y_P + MP2[0], x2 + 0.6, x2 + 4.0)
for device, x in ((mp3, x3), (mp1, x1)):
    rect("Metal1", x + device.columns[-1] - 0.08, Y_P + 4.0, x + device.columns[-1] + 0.08, vd_y)

# VDD: the small PMOS sources, the well tap and MF's drain on one Metal2 line at the tap
mid = Y_P + 2.0
for device, x in ((mp3, x3), (mp1, x1), (mp2, x2)):
    via1_pad(x + device.columns[0], mid)
    vline(2, x + device.columns[0], mid, Y_VDD)
via1_pad(X_MF + mf.columns[-1], Y_TOP + 3.0)
vline(2, X_MF + mf.columns[-1], Y_TOP + 3.0, Y_VDD)
via(1, x1 + 1.0, Y_VDD)
hline(2, X_MF + mf.columns[-1], x2 + mp2.columns[0], Y_VDD)
label(2, "VDD", x1 + 2.0, Y_VDD)

# MPF in an NWell of its own on P, with its tap below it, so that VDD cannot reach P through the
# body. Its source (left) runs down into MF's gate strap, its drain (right) goes over Metal2 to the
# tie column, and its gate takes IREF from the strap above, which also runs to RZ.
X_MPF = X + 6.0
Y_F = Y_P + 6.0
mpf = sheet.device("pmos", *MPF)
mpf.place(pya.DTrans(pya.DVector(X_MPF, Y_F)))
rect("pSD", X_MPF - 0.18, Y_F - 0.3, X_MPF + mpf.length + 0.18, Y_F + MPF[0] + 0.3)
F_TAP = (X_MPF, Y_F - 0.95, X_MPF + mpf.length, Y_F - 0.55)
rect("Activ", *F_TAP)
rect("Metal1", F_TAP[0] + 0.05, F_TAP[1] + 0.05, F_TAP[2] - 0.05, F_TAP[3] - 0.05)
position = F_TAP[0] + 0.1
while position + 0.16 <= F_TAP[2] - 0.07:
    rect("Cont", position, (F_TAP[1] + F_TAP[3]) / 2 - 0.08, position + 0.16, (F_TAP[1] + F_TAP[3]) / 2 + 0.08)
    position += 0.36
rect("NWell", X_MPF - 0.4, F_TAP[1] - 0.3, X_MPF + mpf.length + 0.42, Y_F + MPF[0] + 0.35)
source, drain = X_MPF + mpf.columns[0], X_MPF + mpf.columns[-1]
rect("Metal1", source - 0.08, mf_gate - 0.13, source + 0.08, Y_F)
label(1, "P", source, Y_F + 2.0)
Y_VSS = Y_F + 2.0
via1_pad(drain, Y_VSS)
via1_pad(TIE_MID, Y_VSS)
hline(2, TIE_MID, drain, Y_VSS)
top = Y_F + MPF[0]
rect("GatPoly", X_MPF + mpf.gates[0][0], top, X_MPF + mpf.gates[-1][1], top + 0.7)
low, high = mpf.gates[0]
rect("Cont", X_MPF + (low + high) / 2 - 0.08, top + 0.35, X_MPF + (low + high) / 2 + 0.08, top + 0.51)
IREF_Y = top + 0.43
rect("Metal1", X_MPF + mpf.gates[0][0], IREF_Y - 0.15, X + 10.9, IREF_Y + 0.15)
label(1, "IREF", X_MPF + 1.0, IREF_Y)

# The start-up device MST stands upright between the two NWells: drain (top) to the VDD line on
# Metal2, source (bottom) to the P column, gate from a poly pad on its left up to the IREF strap
X_ST, Y_ST = X + 8.8, Y_F + 0.7
mst = sheet.device("nmos", *MST)
mst.place(pya.DTrans(pya.DVector(X_ST + MST[0], Y_ST)) * pya.DTrans.R90)
st_gate = (Y_ST + mst.gates[0][0] + Y_ST + mst.gates[-1][1]) / 2
rect("GatPoly", X_ST - 0.6, st_gate - 0.25, X_ST, st_gate + 0.25)
rect("Cont", X_ST - 0.46, st_gate - 0.08, X_ST - 0.3, st_gate + 0.08)
rect("Metal1", X_ST - 0.46, st_gate - 0.13, X_ST - 0.3, IREF_Y)
st_drain, st_source = Y_ST + mst.columns[-1], Y_ST + mst.columns[0]
via1_pad(X_ST + MST[0] / 2, st_drain)
vline(2, X_ST + MST[0] / 2, Y_VDD, st_drain)
rect("Metal1", X_ST + 0.05, st_source - 0.15, X_P + 0.08, st_source + 0.15)

# The P column: MF's gate strap, MST's source, MPB's drain over a strap above the tap, and on a
# Metal1 line below the PMOS row to the gate of MB1K on the right
Y_PLINE = Y_P - 0.35
rect("Metal1", X_P - 0.08, Y_PLINE - 0.15, X_P + 0.08, Y_MPB + 2.8 + 0.15)
rect("Metal1", X_P - 0.08, Y_MPB + 2.8 - 0.15, X_MPB + mpb.columns[0] + 0.08, Y_MPB + 2.8 + 0.15)

# MPB: source (right) down to the tap, gate on VD from a pad above
rect("Metal1", X_MPB + mpb.columns[-1] - 0.08, TAP[3] - 0.1, X_MPB + mpb.columns[-1] + 0.08, Y_MPB)
mpb_gate = gate_pad(X_MPB, mpb, Y_MPB + MPB[0], X_MPB + 0.8, X_MPB + 4.2)

# MB1K stands upright on the right in the VD line, between the MB1 stack (VDM, below) and the VD
# diode (above), its gate on P from a poly pad on its right
X_K, Y_K = X_VD - MB1K[0] / 2, VG_STRAP - 0.38
mb1k = sheet.device("nmos", *MB1K)
mb1k.place(pya.DTrans(pya.DVector(X_K + MB1K[0], Y_K)) * pya.DTrans.R90)
rect("GatPoly", X_K + MB1K[0], Y_PLINE - 0.25, X_K + MB1K[0] + 0.65, Y_PLINE + 0.25)
rect("Cont", X_IBP - 0.08, Y_PLINE - 0.08, X_IBP + 0.08, Y_PLINE + 0.08)
rect("Metal1", X_P - 0.08, Y_PLINE - 0.15, X_IBP + 0.13, Y_PLINE + 0.15)
k_source, k_drain = Y_K + mb1k.columns[0], Y_K + mb1k.columns[-1]
via1_pad(X_VD, k_source)
via1_pad(X_VD, k_drain)

# RZ on top, its terminals at its lower end: CZ to the varicaps' gate strips, IREF down to MPF's
# gate strap
Y_R = IREF_Y + 1.4
rz = sheet.pcell("rppd", **RZ)
X_RZ = X + 0.3
sheet.place(rz, pya.DTrans(pya.DVector(X_RZ, Y_R)))
T_LEFT, T_RIGHT, T_Y = 0.25, 10.45, -0.3
via1_pad(X_RZ + T_LEFT, Y_R + T_Y)
cz_y = YV + 2 * CAP_DY + sum(G_HIGH) / 2
rect("Metal2", X_RZ + T_LEFT - 0.15, cz_y - 0.15, X_RZ + T_LEFT + 0.15, Y_R + T_Y)
hline(2, XV + CAP_DX + 20.8, X_RZ + T_LEFT, cz_y)
via(1, XV + CAP_DX + 20.8, cz_y)
rect("Metal1", X_RZ + T_RIGHT - 0.08, IREF_Y, X_RZ + T_RIGHT + 0.08, Y_R + T_Y)

# VDM, VD, IBP and VC up their Metal2 lines on the right, and over Metal3 where they cross. VD
# also rises on to MPB's gate.
vline(2, X_VD, stack_rows[1][4] + stack_rows[1][1] / 2, k_source)
label(2, "VDM", X_VD, stack_rows[1][4] + 4.0)
vline(2, X_VD, k_drain, vd_y)
hline(2, x2 + 3.8, X_VD, vd_y)
via(1, x2 + 3.8, vd_y)
label(2, "VD", X_VD, vd_y - 1.0)
vline(2, x2 + 3.8, vd_y, mpb_gate)
hline(2, X_MPB + 2.2, x2 + 3.8, mpb_gate)
via(1, X_MPB + 2.2, mpb_gate)
ibp_top = Y_VDD + 1.0
vline(2, X_IBP, stack_rows[2][4] + stack_rows[2][1] / 2, ibp_top)
via(2, X_IBP, ibp_top)
hline(3, x3 + 2.2, X_IBP, ibp_top)
rect("Metal1", x3 + 2.2 - 0.15, ibp_y, x3 + 2.2 + 0.15, ibp_top + 0.15)
stack(x3 + 2.2, ibp_top, 1, 3)
label(2, "IBP", X_IBP, ibp_top - 1.0)
vc_y = mid
vline(2, X_VC, VC_STRAP, vc_y)
via(2, X_VC, vc_y)
rect("Metal2", X_VC - 0.15, vc_y - 0.25, X_VC + 0.15, vc_y + 0.25)
hline(3, x2 + mp2.columns[-1], X_VC, vc_y)
m1_pad(x2 + mp2.columns[-1], vc_y)
stack(x2 + mp2.columns[-1], vc_y, 1, 3)
label(2, "VC", X_VC, VC_STRAP + 1.0)

# Ties: a ring, and a column between the varicaps and the devices
WIDTH = X + 27.16
tie(0.0, 0.0, WIDTH, 0.36)
tie(0.0, RING_TOP, WIDTH, RING_TOP + 0.36)
tie(0.0, 0.0, 0.36, RING_TOP + 0.36)
tie(TIE_MID - 0.18, 0.0, TIE_MID + 0.18, RING_TOP + 0.36)
tie(WIDTH - 0.36, 0.0, WIDTH, RING_TOP + 0.36)
label(1, "VSS", 0.18, 2.0)

print(f"bias: {VARICAPS} varicaps, {len(STACKS)} stacks, {len(sheet.ties)} substrate tie strips")
sheet.draw_ties()
sheet.write(OUTPUT)
