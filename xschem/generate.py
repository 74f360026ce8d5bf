#!/usr/bin/env python3
"""Leaf schematics of kirtrim"""

import sys
from pathlib import Path

from sheet import Sheet

BITS = 8

# ladder unit, two series halves
UNIT_W = "24u"
UNIT_L = "9u"
UNIT_NG = 4

# cascode finger
CAS_W = 1.0
CAS_L = "8u"

# steering switches, wider where the branch current is large
SWITCH_W = {7: "2u", 6: "1u"}


def ladder_unit(sheet, name, source, drain, gate, note):
    """One ladder unit: two series halves, each its own instance"""
    middle = f"{name}_m"
    sheet.nmos(f"M{name}a", middle, gate, source, "VSS", UNIT_W, UNIT_L, UNIT_NG, note)
    sheet.nmos(f"M{name}b", drain, gate, middle, "VSS", UNIT_W, UNIT_L, UNIT_NG, "second half of the unit")


def ladder(sheet, drains, gate, prefix):
    """M-2M network, node 7 on VSS, drains[k] for branch k and drains['T'] for the termination"""
    node = "VSS"
    for bit in range(BITS - 1, -1, -1):
        shunt = f"{prefix}n{bit}s"
        ladder_unit(sheet, f"{prefix}{bit}sa", node, shunt, gate,
                    "432 um2 unit for 0.19 % current matching")
        ladder_unit(sheet, f"{prefix}{bit}sb", shunt, drains[bit], gate, "shunt 2M, second unit")
        if bit > 0:
            below = f"{prefix}n{bit - 1}"
            ladder_unit(sheet, f"{prefix}{bit}r", node, below, gate, "series M to the next node")
            node = below
    terminal = f"{prefix}nts"
    ladder_unit(sheet, f"{prefix}ta", node, terminal, gate, "termination 2M")
    ladder_unit(sheet, f"{prefix}tb", terminal, drains["T"], gate, "termination 2M, second unit")


def cascode(sheet, name, drain, source, fingers, note):
    sheet.nmos(name, drain, "VC", source, "VSS", f"{CAS_W * fingers:g}u", CAS_L, fingers, note)


def replica():
    sheet = Sheet("replica", [("VSS", "io"), ("VG", "in"), ("VC", "in"), ("IREF", "io")],
                  "kirtrim replica: the ladder network with its drains joined, behind one cascode")
    ladder(sheet, {**{bit: "XR" for bit in range(BITS)}, "T": "XR"}, "VG", "R")
    cascode(sheet, "MCR", "IREF", "XR", 256, "256 fingers, the density of every branch cascode")
    sheet.wire_load("CWVG", "VG", "VSS", "200f")
    return sheet


def bias():
    sheet = Sheet("bias", [("VDD", "io"), ("VSS", "io"), ("IREF", "io"), ("VREF", "in"),
                           ("VG", "out"), ("VC", "out"), ("VD", "out"), ("IBP", "out")],
                  "kirtrim bias: VG follower, VC, VD and IBP")

    # VG follower and its load
    sheet.nmos("MF", "VDD", "IREF", "VG", "VSS", "4u", "1u", 1, "follower, IREF pin one Vgs above VG")
    sheet.nmos("MSa", "MSm", "VG", "VSS", "VSS", "6u", UNIT_L, 1, "VG load, about 2 uA")
    sheet.nmos("MSb", "VG", "VG", "MSm", "VSS", "6u", UNIT_L, 1, "second half of the VG load")

    # VG loop compensation
    sheet.rppd("RZ", "IREF", "CZ", "VSS", "0.5u", "80u", "41 kOhm, zero near the VG pole")
    sheet.nmos("MCZ", "VSS", "CZ", "VSS", "VSS", "240u", "10u", 24, "about 36 pF gate capacitor, 85 degrees")

    # VC: cascode-finger diode at 32 times the density, over a VG-gated unit slice
    sheet.nmos("MB1a", "MB1m", "VG", "VSS", "VSS", "3u", UNIT_L, 1, "3/4 of MV1, sets 1 uA")
    sheet.nmos("MB1b", "VD", "VG", "MB1m", "VSS", "3u", UNIT_L, 1, "second half")
    sheet.pmos("MP1", "VD", "VD", "VDD", "VDD", "4u", "4u", 1, "1 uA diode, VD line")
    sheet.pmos("MP2", "VC", "VD", "VDD", "VDD", "4u", "4u", 1, "1 uA into the VC stack")
    sheet.nmos("MV2", "VC", "VC", "VP", "VSS", f"{2 * CAS_W:g}u", CAS_L, 2,
               "two cascode fingers at 16 times the density, X above pinch-off")
    sheet.nmos("MV1a", "MV1m", "VG", "VSS", "VSS", "4u", UNIT_L, 1, "unit slice, P below its pinch-off")
    sheet.nmos("MV1b", "VP", "VG", "MV1m", "VSS", "4u", UNIT_L, 1, "second half")

    # IBP line for the ota
    sheet.nmos("MB2a", "MB2m", "VG", "VSS", "VSS", "3u", UNIT_L, 1, "1 uA from VG")
    sheet.nmos("MB2b", "IBP", "VG", "MB2m", "VSS", "3u", UNIT_L, 1, "second half")
    sheet.pmos("MP3", "IBP", "IBP", "VDD", "VDD", "4u", "2u", 1, "1 uA diode, IBP line")
    return sheet


def core():
    ports = [("VSS", "io"), ("VG", "in"), ("VC", "in")]
    ports += [(f"DP{bit}", "in") for bit in range(BITS - 1, -1, -1)]
    ports += [(f"DN{bit}", "in") for bit in range(BITS - 1, -1, -1)]
    ports += [("SUM", "io"), ("DUMP", "io")]
    sheet = Sheet("core", ports, "kirtrim core: M-2M ladder, cascodes and steering switches")
    ladder(sheet, {**{bit: f"X{bit}" for bit in range(BITS)}, "T": "XT"}, "VG", "L")
    for bit in range(BITS - 1, -1, -1):
        cascode(sheet, f"MC{bit}", f"Y{bit}", f"X{bit}", 2 ** bit,
                f"{2 ** bit} finger{'s' if bit else ''} of 31 nA, one density for every branch")
    cascode(sheet, "MCT", "DUMP", "XT", 1, "termination finger, always dumped")
    for bit in range(BITS - 1, -1, -1):
        width = SWITCH_W.get(bit, "0.5u")
        note = "wider for the MSB current" if bit in SWITCH_W else "minimum switch"
        sheet.nmos(f"MS{bit}", "SUM", f"DP{bit}", f"Y{bit}", "VSS", width, "0.13u", 1, note)
        sheet.nmos(f"MD{bit}", "DUMP", f"DN{bit}", f"Y{bit}", "VSS", width, "0.13u", 1, note)
    return sheet


def dump():
    sheet = Sheet("dump", [("VDD", "io"), ("VSS", "io"), ("VG", "in"), ("VD", "in"),
                           ("SUM", "in"), ("DUMP", "io")],
                  "kirtrim dump follower: holds DUMP at SUM")

    # error amplifier on SUM, PMOS pass device
    sheet.pmos("MFT", "FT", "VD", "VDD", "VDD", "4u", "4u", 1, "1 uA tail, mirrors the VD diode")
    sheet.pmos("MFA", "FA", "SUM", "FT", "VDD", "8u", "4u", 1, "input on SUM")
    sheet.pmos("MFB", "FB", "DUMP", "FT", "VDD", "8u", "4u", 1, "input on DUMP")
    sheet.nmos("MFC", "FA", "FB", "VSS", "VSS", "2u", "8u", 1, "long mirror, low offset")
    sheet.nmos("MFD", "FB", "FB", "VSS", "VSS", "2u", "8u", 1, "mirror diode")
    sheet.pmos("MFP", "DUMP", "FA", "VDD", "VDD", "1u", "2u", 1, "sources up to 9 uA, gate well below FT")
    sheet.nmos("MFSa", "MFSm", "VG", "VSS", "VSS", "6u", UNIT_L, 1, "2 uA standing load, keeps MFP's gm at code 255")
    sheet.nmos("MFSb", "DUMP", "VG", "MFSm", "VSS", "6u", UNIT_L, 1, "second half")
    sheet.rhigh("RFZ", "FA", "FZ", "VSS", "0.5u", "34u", "100 kOhm nulling resistor, above 1/gm of MFP")
    sheet.cmim("CFC", "FZ", "DUMP", "37u", "37u", "Miller capacitor, about 2 pF")
    return sheet


def ota():
    sheet = Sheet("ota", [("VDD", "io"), ("VSS", "io"), ("INP", "in"), ("INN", "in"),
                          ("OUT", "out"), ("IBP", "in")],
                  "kirtrim ota: two-stage Miller, PMOS input")
    sheet.pmos("MT", "TAIL", "IBP", "VDD", "VDD", "16u", "2u", 4, "4 uA tail, four IBP fingers")
    sheet.pmos("M1", "Y", "INP", "TAIL", "VDD", "26u", "5u", 4, "130 um2 for flicker")
    sheet.pmos("M2", "Z", "INN", "TAIL", "VDD", "26u", "5u", 4, "130 um2 for flicker")
    sheet.nmos("M3", "Z", "Z", "VSS", "VSS", "2u", "4u", 1, "mirror diode")
    sheet.nmos("M4", "Y", "Z", "VSS", "VSS", "2u", "4u", 1, "mirror output")
    sheet.nmos("M6", "OUT", "Y", "VSS", "VSS", "16u", "4u", 8, "eight mirror fingers, 16 uA")
    sheet.pmos("M7", "OUT", "IBP", "VDD", "VDD", "80u", "2u", 20, "20 uA, sources 8 uA at full scale")
    sheet.rppd("RZ", "Y", "NZ", "VSS", "0.5u", "28u", "15 kOhm, zero ahead of the output pole")
    sheet.cmim("CC", "OUT", "NZ", "63u", "63u", "Miller capacitor, about 6 pF")
    return sheet


def feedback():
    sheet = Sheet("feedback", [("OUT", "io"), ("SUM", "io"), ("VSS", "io")],
                  "kirtrim feedback: 64 kOhm rhigh with Cf")
    sheet.rhigh("R1", "OUT", "MID", "VSS", "2u", "45.05u", "half of 64.0 kOhm, 2 um wide for flicker")
    sheet.rhigh("R2", "MID", "SUM", "VSS", "2u", "45.05u", "second half")
    sheet.cmim("CF", "OUT", "SUM", "26u", "26u", "Cf, about 1 pF")
    return sheet


def drivers():
    ports = [("VDD", "io"), ("VSS", "io")]
    ports += [(f"D{bit}", "in") for bit in range(BITS - 1, -1, -1)]
    ports += [(f"DP{bit}", "out") for bit in range(BITS - 1, -1, -1)]
    ports += [(f"DN{bit}", "out") for bit in range(BITS - 1, -1, -1)]
    sheet = Sheet("drivers", ports, "kirtrim drivers: complementary switch drive")
    for bit in range(BITS - 1, -1, -1):
        sheet.nmos(f"MN{bit}a", f"DN{bit}", f"D{bit}", "VSS", "VSS", "0.5u", "0.13u", 1, "first inverter")
        sheet.pmos(f"MP{bit}a", f"DN{bit}", f"D{bit}", "VDD", "VDD", "1u", "0.13u", 1, "twice the NMOS, equal edges")
        sheet.nmos(f"MN{bit}b", f"DP{bit}", f"DN{bit}", "VSS", "VSS", "0.5u", "0.13u", 1, "second inverter")
        sheet.pmos(f"MP{bit}b", f"DP{bit}", f"DN{bit}", "VDD", "VDD", "1u", "0.13u", 1, "twice the NMOS, equal edges")
    return sheet


BLOCKS = {"replica": replica, "bias": bias, "core": core, "dump": dump, "ota": ota,
          "feedback": feedback, "drivers": drivers}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, build in BLOCKS.items():
        path = folder / f"{name}.sch"
        path.write_text(build().text())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
