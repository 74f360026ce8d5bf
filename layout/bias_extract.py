#!/usr/bin/env python3
"""Bias extraction with its varicaps"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from merge import MODELS, NetlistError, merge, number

ROOT = Path(__file__).resolve().parents[1]
NOT_BY_MAGIC = {"sg13_hv_svaricap"}
RESISTORS = {"rppd", "rhigh", "rsil"}


def elements(lines):
    """(name, nodes, model, fields) of each X line"""
    found = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            model = next((index for index, field in enumerate(fields) if "=" in field), len(fields)) - 1
            found.append((fields[0], fields[1:model], fields[model], fields))
    return found


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def with_schematic(lines, schematic):
    """Magic's flat netlist made whole from the schematic.

    Magic has no hv varicap and reads each varicap's gate fingers over its well as thin lv PMOS,
    so every MOS of a length that no schematic device of its model has is dropped, with the
    capacitors on nodes that only those touched, and the schematic's varicaps go in. Magic also
    reads a bent resistor as one long strip, so each resistor takes the drawn length and bends of
    the schematic's resistor between the same nets.
    """
    header = next((line for line in schematic if line.lower().startswith(".subckt")), None)
    if header is None:
        raise NetlistError("the schematic holds no .subckt")
    own = elements(schematic)
    lengths = {(model, round(number(parameters(fields)["l"]) * 1e9)) for _, _, model, fields in own if model in MODELS}
    resistors = {(model, frozenset(nodes[:2])): fields for _, nodes, model, fields in own if model in RESISTORS}
    kept, dropped, touched = [], 0, set(header.split()[2:])
    for line in lines:
        fields = line.split()
        lower = line.lower()
        if lower.startswith(".subckt"):
            kept.append(header)
            continue
        if lower.startswith(".ends"):
            extra = [" ".join(fields) for _, _, model, fields in own if model in NOT_BY_MAGIC]
            for _, nodes, _, _ in elements(extra):
                touched.update(nodes)
            kept += extra + [line]
            continue
        found = elements([line])
        if found:
            name, nodes, model, _ = found[0]
            if model in MODELS and (model, round(number(parameters(fields)["l"]) * 1e9)) not in lengths:
                dropped += 1
                continue
            if model in RESISTORS:
                drawn = resistors.get((model, frozenset(nodes[:2])))
                if drawn is None:
                    raise NetlistError(f"{name}: no {model} of the schematic lies between {nodes[0]} and {nodes[1]}")
                line = " ".join(fields[:5] + [field for field in drawn if "=" in field])
            touched.update(nodes)
        kept.append(line)
    final = [line for line in kept if not (line[:1] in "Cc" and not set(line.split()[1:3]) <= touched)]
    return final, dropped, len(kept) - len(final)


def extract(gds, cell, raw, folder):
    """Run Magic on the flattened cell, with wiring capacitance"""
    folder.mkdir(parents=True, exist_ok=True)
    raw.parent.mkdir(parents=True, exist_ok=True)
    raw.unlink(missing_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    environment = dict(os.environ, GDS=str(gds.resolve()), CELL=cell, OUT=str(raw.resolve()))
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "extract.tcl")],
                       cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT, check=False)
    if not raw.exists() or not raw.stat().st_size:
        raise NetlistError(f"Magic wrote no netlist; see {folder / 'extract.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / "bias.gds")
    parser.add_argument("--schematic", type=Path, default=ROOT / "build" / "netlist" / "bias.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "extracted" / "bias.merged.spice")
    arguments = parser.parse_args()
    raw = ROOT / "build" / "extracted" / "magic-bias" / "bias.spice"
    try:
        print(f"bias_extract: Magic on {arguments.gds}")
        extract(arguments.gds, "bias", raw, ROOT / "build" / "extracted" / "magic-bias")
        lines, dropped, loose = with_schematic(raw.read_text().splitlines(), arguments.schematic.read_text().splitlines())
        print(f"bias_extract: {dropped} thin PMOS of the varicaps' wells and {loose} capacitors on their nodes dropped, "
              f"the varicaps and resistors taken from {arguments.schematic}")
        text, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"bias_extract: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text("* written by layout/bias_extract.py from Magic's extraction\n" + "\n".join(text) + "\n")
    print(f"bias_extract: {before} fingers joined into {after} devices, wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
