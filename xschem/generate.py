#!/usr/bin/env python3
"""Regular kirtrim leaves only: replica, core and drivers"""

import sys
from pathlib import Path

from sheet import Sheet

BITS = 8

# ladder unit, series sections of one device each
UNIT_SECTIONS = 4
UNIT_W = "20u"
UNIT_L = "5.4u"
UNIT_NG = 2

# replica, strings of units in parallel, each of as many units in series
REPLICA_N = 2

# cascode finger
CAS_W = 1.0
CAS_L = "8u"

# steering switches, wider where the branch current is large
SWITCH_W = {7: "2u", 6: "1u"}


def ladder_unit(sheet, name, source, drain, gate, note):
    """One ladder unit: series sections, each its own instance"""
    nodes = [source] + [f"{name}_m{index}" for index in range(1, UNIT_SECTIONS)] + [drain]
    for index in range(UNIT_SECTIONS):
        sheet.nmos(f"M{name}{'abcdefgh'[index]}", nodes[index + 1], gate, nodes[index], "VSS",
                   UNIT_W, UNIT_L, UNIT_NG, note if index == 0 else "next section of the unit")


def ladder(sheet, drains, gate, prefix):
    """M-2M network, node 7 on VSS, drains[k] for branch k and drains['T'] for the termination"""
    node = "VSS"
    for bit in range(BITS - 1, -1, -1):
        shunt = f"{prefix}n{bit}s"
        ladder_unit(sheet, f"{prefix}{bit}sa", node, shunt, gate,
                    "432 um2 unit, long for overdrive at the same area")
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
                  "kirtrim replica: strings of ladder units, the ladder's aspect, behind one cascode")
    for string in range(REPLICA_N):
        nodes = ["VSS"] + [f"R{string}n{index}" for index in range(1, REPLICA_N)] + ["XR"]
        for index in range(REPLICA_N):
            ladder_unit(sheet, f"R{string}u{index}", nodes[index], nodes[index + 1], "VG",
                        f"{REPLICA_N} x {REPLICA_N} units, one unit's aspect")
    cascode(sheet, "MCR", "IREF", "XR", 256, "256 fingers, the density of every branch cascode")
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


BLOCKS = {"replica": replica, "core": core, "drivers": drivers}


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, build in BLOCKS.items():
        path = folder / f"{name}.sch"
        path.write_text(build().text())
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
