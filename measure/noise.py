"""Shares of the feedback resistor and the replica in the integrated output noise"""

import math
import os
import re
import sys
from pathlib import Path

TOTAL = "onoise_total"
BLOCKS = {"rfb": "xfeedback", "replica": "xreplica"}
# In the flat extraction of the whole DAC the devices lose their blocks' names, so a device belongs
# to a block by its nets. The feedback's two rhigh halves are the only ones on OUT or SUM (their
# middle node has no name of its own once LVS joins them). A replica device touches a net that the
# replica names, or is a section on VG whose ends are VSS or nets that LVS leaves unnamed: the
# replica's strings are interchangeable, so none of their inner nodes gets a name, while every
# other block's inner nodes do.
def unnamed(net):
    return net.startswith("net_")


FLAT = {"xfeedback": lambda model, nets: model == "rhigh" and bool({"out", "sum"} & set(nets)),
        "xreplica": lambda model, nets: any(net.startswith("xreplica_") for net in nets)
        or (model == "sg13_lv_nmos" and nets[1] == "vg" and any(map(unnamed, nets[::2]))
            and all(unnamed(net) or net == "vss" for net in nets[::2]))}


class NoiseError(ValueError):
    pass


def read_totals(path):
    """Integrated noise of each device, from ngspice's print of the noise2 plot"""
    totals = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            totals[name.strip()] = float(value)
        except ValueError:
            raise NoiseError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    return totals


def generators(totals, total_name=TOTAL):
    """Entries of single noise generators, each its device's name, an underscore and the generator.

    The whole-device entries that ngspice prints for OSDI devices do not hold their own
    generators' sum, so every share is taken from the generators.
    """
    names = [name for name in totals if name.startswith(f"{total_name}_")]
    found = [name for name in names if any(name.startswith(other + "_") for other in names)]
    if total_name not in totals:
        raise NoiseError(f"no {total_name} in the noise totals")
    total = totals[total_name]
    if not (math.isfinite(total) and total > 0):
        raise NoiseError(f"{total_name} is {total}")
    power = sum(totals[name] ** 2 for name in found)
    if not math.isclose(power, total ** 2, rel_tol=0.01):
        raise NoiseError(f"the generators add up to {math.sqrt(power):.4g}, not {total_name} {total:.4g}")
    return found


def flat_devices(netlist, block):
    """The devices of a block in a flat kirtrim subcircuit, by their lower-case names"""
    text = Path(netlist).read_text().lower().replace("\n+", " ")
    body = re.search(r"^\.subckt kirtrim\b.*?$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        return set()
    found = set()
    for line in body[1].splitlines():
        fields = line.split()
        if not fields or fields[0][0] != "x":
            continue
        model = next((index for index, field in enumerate(fields) if "=" in field), len(fields)) - 1
        if FLAT[block](fields[model], fields[1:model]):
            found.add(fields[0])
    return found


def block_share(totals, block, total_name=TOTAL, path="xdut.", netlist=None):
    """A block's noise power over the total, in percent, and its rms"""
    prefix = f"{total_name}_n.{path}{block}."
    found = [name for name in generators(totals, total_name) if name.startswith(prefix)]
    if not found and netlist and Path(netlist).is_file():
        devices = flat_devices(netlist, block)
        top = f"{total_name}_n.{path}"
        found = [name for name in generators(totals, total_name)
                 if name.startswith(top) and name[len(top):].split(".")[0] in devices]
    if not found:
        raise NoiseError(f"no device of {block} in the noise totals")
    power = sum(totals[name] ** 2 for name in found)
    return power / totals[total_name] ** 2 * 100, math.sqrt(power)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"noise: reading {folder / 'noise_totals.txt'}")
    try:
        totals = read_totals(folder / "noise_totals.txt")
        shares = {name: block_share(totals, block, netlist=folder / "cells.spice") for name, block in BLOCKS.items()}
    except (OSError, NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, (share, rms) in shares.items():
        print(f"{name}_noise_uvrms = {rms * 1e6:.4g}")
        print(f"{name}_share_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
