#!/usr/bin/env python3
# kirtrim extraction: the hv varicaps back from the schematic

import re
import sys
from pathlib import Path

MODEL = "sg13_hv_svaricap"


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


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: varicaps.py SCHEMATIC EXTRACTED OUTPUT")
    schematic, extracted, output = sys.argv[1:]
    print(f"varicaps: reading {schematic} and {extracted}")
    parts = subcircuits(statements(schematic))
    top_ports, top_lines = parts["kirtrim"]

    # Name each varicap's nets as the flat extraction does: a port by the top level's net, any
    # other net by the instance name and its own, joined by an underscore
    added = []
    for line in top_lines:
        words = line.split()
        instance, nets, cell = words[0], words[1:-1], words[-1].lower()
        ports, body = parts.get(cell, ([], []))
        outside = dict(zip((port.lower() for port in ports), nets))
        for element in body:
            fields = element.split()
            model = next((index for index, field in enumerate(fields) if field.lower() == MODEL), None)
            if model is None:
                continue
            nodes = [outside.get(node.lower(), f"{instance}_{node}") for node in fields[1:model]]
            added.append(" ".join([f"X{instance}_{fields[0]}", *nodes, *fields[model:]]))

    # Check that every net exists in the extraction, and insert the varicaps before its end
    text = Path(extracted).read_text()
    known = {word.lower() for word in re.findall(r"[^\s=]+", text)}
    for line in added:
        missing = [node for node in line.split()[1:5] if node.lower() not in known]
        if missing:
            sys.exit(f"varicaps: the extraction has no net {', '.join(missing)} for '{line}'")
    end = re.search(r"(?im)^\.ends\b.*$", text)
    if not end:
        sys.exit(f"varicaps: {extracted} has no .ends")
    lines = ["* hv varicaps from the schematic, which Magic cannot extract", *added]
    Path(output).write_text(text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():])
    print(f"varicaps: {len(added)} varicaps added, wrote {output}")


if __name__ == "__main__":
    main()
