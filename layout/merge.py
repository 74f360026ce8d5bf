#!/usr/bin/env python3
"""Parallel fingers of an extracted netlist joined into one device"""

import argparse
import re
import sys
from pathlib import Path

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
AREAS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(fields, line_number):
    """Name, nets, model and parameters of one MOS line"""
    if len(fields) < 6 or fields[5] not in MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"line {line_number}: {field!r} is not name=value")
        parameters[name.lower()] = value
    for needed in ("w", "l", "ad", "as", "pd", "ps"):
        if needed not in parameters:
            raise NetlistError(f"line {line_number}: {fields[0]} has no {needed}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """The netlist with every group of parallel, equal fingers as one device, and a count"""
    groups, order, output = {}, [], []
    devices = 0
    for line_number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            raise NetlistError(f"line {line_number}: continuation lines are not read")
        found = device(line.split(), line_number)
        if found is None:
            output.append(line)
            continue
        devices += 1
        name, (drain, gate, source, bulk), model, parameters = found
        fingers = int(parameters.get("ng", "1"))
        finger_width = number(parameters["w"]) / fingers
        others = tuple(sorted((key, value) for key, value in parameters.items()
                              if key not in ("w", "ng") and key not in AREAS))
        key = (model, gate, bulk, frozenset((drain, source)), round(finger_width * 1e9), others)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            output.append(key)
        group = groups[key]
        group["fingers"] += fingers

        # fingers drawn the other way round give their drain side to the group's source
        turned = drain != group["drain"]
        for area in AREAS:
            group[AREAS[area] if turned else area] += number(parameters[area])

    text = []
    for entry in output:
        if not isinstance(entry, tuple):
            text.append(entry)
            continue
        model, gate, bulk, _, finger_width, others = entry
        group = groups[entry]
        fields = [group["name"], group["drain"], gate, group["source"], bulk, model,
                  f"ad={group['ad'] * 1e12:.6g}p", f"pd={group['pd'] * 1e6:.6g}u",
                  f"as={group['as'] * 1e12:.6g}p", f"ps={group['ps'] * 1e6:.6g}u",
                  f"w={finger_width * group['fingers'] * 1e-3:.6g}u", f"ng={group['fingers']}"]
        fields += [f"{key}={value}" for key, value in others]
        text.append(" ".join(fields))
    return text, devices, len(order)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()
    print(f"merge: reading {arguments.extracted}")
    try:
        lines = arguments.extracted.read_text().splitlines()
        text, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    # A leaf of passive devices alone (the feedback resistor and its capacitor) passes through
    # unchanged; a netlist with no device at all is a failed extraction
    others = sum(1 for line in lines if line[:1].lower() == "x" and device(line.split(), 0) is None)
    if not before and not others:
        print(f"merge: {arguments.extracted} holds no MOS device and no other device", file=sys.stderr)
        return 1
    arguments.merged.write_text("* written by layout/merge.py from " + arguments.extracted.name + "\n"
                                + "\n".join(text) + "\n")
    if before:
        print(f"merge: {before} fingers joined into {after} devices, wrote {arguments.merged}")
    else:
        print(f"merge: no MOS fingers, {others} other devices passed through, wrote {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
