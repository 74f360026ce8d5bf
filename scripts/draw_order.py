#!/usr/bin/env python3
"""The whole DAC's flat extraction with its devices in the schematic's order, for mismatch comparisons

ngspice hands the kit's mismatch draws to the devices in the order in which it expands them, and the
kit's MOS subcircuit takes its draws at another place of the sequence when the netlist gives the
junction areas (as the extraction does) than when the kit computes them from the finger count (as
the schematics do). This script writes the extracted subcircuit with every device matched to a
schematic device moved to that device's place, the devices that match none (dummies, the parts of a
split resistor) after them, and with --kit-areas the MOS junction areas left to the kit, so that a
sample of the extraction can be compared with the same sample of the schematics draw for draw.
It is a diagnostic for scratch copies under build/, never an input of the sign-off.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge import number  # noqa: E402
from varicaps import flat_devices, split, statements, subcircuits  # noqa: E402

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TWO_ENDS = {"rppd", "rhigh", "rsil", "cap_cmim"}
AREAS = ("ad", "as", "pd", "ps")


def parameters(fields):
    return dict(field.lower().split("=", 1) for field in fields if "=" in field)


def size(device):
    found = device["parameters"]
    return device["model"], round(number(found.get("w", "0")) * 1e9), round(number(found.get("l", "0")) * 1e9)


def turns(device):
    """The device's nets in each order that describes the same device"""
    nets = device["nets"]
    if device["model"] in MOS:
        return [nets, [nets[2], nets[1], nets[0], nets[3]]]
    if device["model"] in TWO_ENDS:
        return [nets, [nets[1], nets[0], *nets[2:]]]
    return [nets]


def match(schematic, extracted):
    """schematic index -> extracted index, by size and nets; unnamed nets are bound as devices match,
    and where the candidates are interchangeable (parallel or mirrored strings) the first is taken"""
    named = {net for device in extracted for net in device["nets"]}
    bound = {net: net for device in schematic for net in device["nets"] if net in named}
    taken = set(bound.values())
    found, used = {}, set()

    def fits(mine, theirs):
        if size(mine) != size(theirs):
            return None
        for nets in turns(theirs):
            if all(bound[a] == b if a in bound else b not in taken for a, b in zip(mine["nets"], nets)):
                return nets
        return None

    def candidates(mine):
        return [(index, nets) for index, theirs in enumerate(extracted)
                if index not in used and (nets := fits(mine, theirs)) is not None]

    def take(index, other, nets):
        found[index] = other
        used.add(other)
        for a, b in zip(schematic[index]["nets"], nets):
            if a not in bound:
                bound[a] = b
                taken.add(b)

    while True:
        progress = False
        for index, mine in enumerate(schematic):
            if index not in found:
                options = candidates(mine)
                if len(options) == 1:
                    take(index, *options[0])
                    progress = True
        if progress:
            continue
        left = [(index, options) for index, mine in enumerate(schematic)
                if index not in found and (options := candidates(mine))]
        if not left:
            return found
        index, options = left[0]
        take(index, *options[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("schematic", type=Path, help="the schematic netlist, build/netlist/kirtrim.spice")
    parser.add_argument("extracted", type=Path, help="a netlist that holds the extracted subcircuit")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="kirtrim")
    parser.add_argument("--kit-areas", action="store_true", help="leave the MOS junction areas to the kit")
    arguments = parser.parse_args()

    parts = subcircuits(statements(arguments.schematic))
    schematic = [{"name": f"{instance}.{name}" if instance else name, "model": rest[0].lower(),
                  "nets": [net.lower() for net in nets], "parameters": parameters(rest[1:])}
                 for instance, name, nets, rest in flat_devices(parts, arguments.cell.lower())]

    lines = arguments.extracted.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", arguments.cell.lower()])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    extracted, others = [], []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            nets, model = split(fields)
            if arguments.kit_areas and fields[model].lower() in MOS:
                line = " ".join(field for field in fields if field.split("=")[0].lower() not in AREAS)
            extracted.append({"line": line, "name": fields[0], "model": fields[model].lower(),
                              "nets": [net.lower() for net in nets], "parameters": parameters(fields[model + 1:])})
        else:
            others.append(line)

    found = match(schematic, extracted)
    placed = [found[index] for index in range(len(schematic)) if index in found]
    rest = [index for index in range(len(extracted)) if index not in set(placed)]
    devices = [extracted[index]["line"] for index in placed + rest]
    arguments.output.write_text("\n".join(lines[:start + 1] + devices + others + lines[end:]) + "\n")
    pairs = [f"{schematic[index]['name']} {extracted[found[index]]['name']}" for index in range(len(schematic)) if index in found]
    arguments.output.with_name(arguments.output.name + ".map").write_text("\n".join(pairs) + "\n")
    print(f"draw_order: {len(found)} of {len(schematic)} schematic devices matched, {len(rest)} extracted devices after them")
    for index in range(len(schematic)):
        if index not in found:
            print(f"draw_order: no extracted device for {schematic[index]['name']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
