#!/usr/bin/env python3
# kirtrim extraction: the devices that Magic cannot read, back from the schematic

import re
import sys
from pathlib import Path

VARICAP = "sg13_hv_svaricap"
RESISTORS = {"rppd", "rhigh", "rsil"}


def statements(path):
    """The lines of a SPICE file with their continuations joined, comments left out"""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuits(lines):
    """name -> (ports, statements) of every subcircuit"""
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def split(fields):
    """(nodes, model index) of an element line whose parameters follow its model"""
    model = next((index for index, field in enumerate(fields) if "=" in field), len(fields)) - 1
    return fields[1:model], model


def flat_devices(parts, cell, path=(), outside=None):
    """Every device of cell and of the cells below it, as the flat extraction names it: a device of
    the cell by its own nets, a net of a cell below by the net on its port one level up or else by
    the instance names down to it and its own, joined by underscores"""
    outside = outside or {}

    def net(node):
        return outside.get(node.lower(), "_".join([*path, node]))

    _, top_lines = parts[cell]
    for line in top_lines:
        words = line.split()
        if "=" in line or words[-1].lower() not in parts:
            nodes, model = split(words)
            yield "_".join(path), words[0], [net(node) for node in nodes], words[model:]
            continue
        instance, nets, leaf = words[0], words[1:-1], words[-1].lower()
        ports, _ = parts[leaf]
        inner = {port.lower(): net(node) for port, node in zip(ports, nets)}
        yield from flat_devices(parts, leaf, (*path, instance), inner)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: varicaps.py CELL SCHEMATIC EXTRACTED OUTPUT")
    cell, schematic, extracted, output = sys.argv[1:]
    print(f"varicaps: reading {schematic} and {extracted}, cell {cell}")
    parts = subcircuits(statements(schematic))
    if cell.lower() not in parts:
        sys.exit(f"varicaps: {schematic} has no subcircuit {cell}")
    devices = list(flat_devices(parts, cell.lower()))
    text = Path(extracted).read_text()
    known = {word.lower() for word in re.findall(r"[^\s=]+", text)}

    # Give each bent resistor its schematic's size: Magic reads a bent body as one long strip
    bent = {(rest[0].lower(), frozenset(node.lower() for node in nodes[:2])): rest for _, _, nodes, rest in devices
            if rest[0].lower() in RESISTORS and any(field.lower().startswith("b=") and field[2:] != "0" for field in rest)}
    lines, resized = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            nodes, model = split(fields)
            key = (fields[model].lower(), frozenset(node.lower() for node in nodes[:2]))
            if key in bent:
                line = " ".join([fields[0], *nodes, *bent.pop(key)])
                resized += 1
        lines.append(line)
    if bent:
        sys.exit(f"varicaps: the extraction has no resistor for the bent {', '.join(sorted(rest[0] for rest in bent.values()))}")

    # Add the varicaps on the extracted nets, before the end of the subcircuit
    added = [" ".join([f"X{instance}_{name}" if instance else name, *nodes, *rest]) for instance, name, nodes, rest in devices
             if rest[0].lower() == VARICAP]
    for line in added:
        missing = [node for node in line.split()[1:5] if node.lower() not in known]
        if missing:
            sys.exit(f"varicaps: the extraction has no net {', '.join(missing)} for '{line}'")
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if end is None:
        sys.exit(f"varicaps: {extracted} has no .ends")
    lines[end:end] = ["* hv varicaps from the schematic, which Magic cannot extract", *added]
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"varicaps: {resized} bent resistors resized, {len(added)} varicaps added, wrote {output}")


if __name__ == "__main__":
    main()
