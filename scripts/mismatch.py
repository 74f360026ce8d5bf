#!/usr/bin/env python3
"""Mid-scale mismatch analysis of the ladder"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/kirtrim.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["replica", "bias", "drivers", "core", "dump", "ota", "feedback"]
OSDI = MODELS.parent / "osdi"
OUT = ROOT / "build/mismatch"

# kit mismatch coefficients of sg13_lv_nmos (sg13g2_moslv_mismatch.lib)
A_VT = 3.9e-3
A_BETA = 0.5e-2

# perturbations, large enough to stand clear of the solver tolerance
DELTA_VT = 2e-3
DELTA_BETA = 0.01

OPTIONS = "method=gear reltol=1e-5 noopiter itl1=400 itl2=200"
MID_CODES = (127, 128)
END_CODES = (0, 255)
QUANTITIES = ["ids", "vgs", "vds", "vth", "vdss", "gm"]


def corner(name):
    """One corner of the locked limits"""
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"mismatch: no corner {name} in {LIMITS}")


def devices(netlist, prefix):
    """Ladder halves and cascodes of the core schematic: name, w and l in um"""
    found = []
    pattern = re.compile(r"^(XM\S+)\s.*sg13_lv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u")
    for line in Path(netlist).read_text().splitlines():
        match = pattern.match(line)
        if match and match.group(1)[2] in "LC":
            name, width, length = match.groups()
            found.append((f"{prefix}.{name.lower()}.nsg13_lv_nmos", float(width), float(length)))
    if not found:
        raise SystemExit(f"mismatch: no ladder device in {netlist}")
    return found


def code_lines(code):
    """alter lines that set the eight bits to a code"""
    return [f"alter vd{bit} dc = {'$&supply' if code >> bit & 1 else 0}" for bit in range(7, -1, -1)]


def solve(tag, codes):
    """op at each code, with v(out) printed under a tag"""
    lines = []
    for code in codes:
        lines += code_lines(code)
        lines += ["op", f"let tag = {tag}", f"let code = {code}", "let vout = v(out)",
                  "print tag code vout >> sensitivity.txt"]
    return lines


def deck(settings, halves, netlists):
    """Sensitivity deck: base codes, then each device perturbed in threshold and in beta"""
    libraries = [("cornerMOSlv.lib", f"mos_{settings['process']}"),
                 ("cornerMOShv.lib", f"mos_{settings['process']}"),
                 ("cornerRES.lib", f"res_{settings.get('res', 'typ')}"),
                 ("cornerCAP.lib", f"cap_{settings.get('cap', 'typ')}"),
                 ("cornerHBT.lib", f"hbt_{settings.get('hbt', 'typ')}"),
                 ("cornerDIO.lib", f"dio_{settings['process']}")]
    params = {"vdd": settings["vdd"], **settings["params"]}
    lines = ["* kirtrim mid-scale mismatch sensitivity"]
    lines += [f".lib {MODELS / file} {section}" for file, section in libraries]
    lines += [f".option {OPTIONS}", f".temp {settings['temp']}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".include {netlists / cell}.spice" for cell in CELLS]
    lines += [f".include {ROOT / 'spice/kirtrim.spice'}",
              ".param code_from=0 code_to=0 t_step=1u vdd_start={vdd} t_ramp=1u iref_scale=1 t_iref=1",
              f".include {ROOT / 'benches/stimulus.spice'}", ".control", "set numdgt=12",
              "let supply = @vdd[dc]", "echo kirtrim sensitivity > sensitivity.txt",
              "echo kirtrim devices > devices.txt"]

    # base: end codes for the LSB, then mid-scale with every device's operating point
    lines += solve(0, END_CODES)
    lines += solve(0, MID_CODES)
    for name, _, _ in halves:
        probes = " ".join(f"@{name}[{quantity}]" for quantity in QUANTITIES)
        lines.append(f"print {probes} >> devices.txt")

    # each device in turn
    for index, (name, _, _) in enumerate(halves, start=1):
        lines.append(f"alter @{name} delvto = {DELTA_VT}")
        lines += solve(index, MID_CODES)
        lines.append(f"alter @{name} delvto = 0")
        lines.append(f"alter @{name} factuo = {1 + DELTA_BETA}")
        lines += solve(-index, MID_CODES)
        lines.append(f"alter @{name} factuo = 1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_prints(path, columns):
    """Values of "name = value" lines, grouped in records of the given columns"""
    values = []
    for line in Path(path).read_text().splitlines()[1:]:
        name, equals, value = line.partition("=")
        if equals:
            values.append(float(value))
    if not values or len(values) % columns:
        raise SystemExit(f"mismatch: {path} holds {len(values)} values, not records of {columns}")
    return [values[start:start + columns] for start in range(0, len(values), columns)]


def paper_sigma(op, area):
    """Relative current sigma of one half by equations 2.2 and 2.3 of the L-2L paper"""
    overdrive = op["vgs"] - op["vth"]
    if op["vds"] >= op["vdss"]:
        threshold = 2 * A_VT / overdrive
        region = "sat"
    else:
        threshold = A_VT / (overdrive - op["vds"] / 2)
        region = "lin"
    return math.sqrt(A_BETA ** 2 + threshold ** 2) / math.sqrt(area), region, overdrive


def analyse(folder, halves):
    records = read_prints(folder / "sensitivity.txt", 3)
    base = {}
    perturbed = {}
    for tag, code, vout in records:
        (base if tag == 0 else perturbed.setdefault(int(tag), {}))[int(code)] = vout
    lsb = (base[255] - base[0]) / 255
    step = base[128] - base[127]
    ops = read_prints(folder / "devices.txt", len(QUANTITIES))
    if len(ops) != len(halves) or len(perturbed) != 2 * len(halves):
        raise SystemExit(f"mismatch: {folder} is incomplete")

    rows = []
    for index, ((name, width, length), values) in enumerate(zip(halves, ops), start=1):
        op = dict(zip(QUANTITIES, values))
        dnl_vt = (perturbed[index][128] - perturbed[index][127] - step) / lsb / DELTA_VT
        dnl_beta = (perturbed[-index][128] - perturbed[-index][127] - step) / lsb / DELTA_BETA
        area = width * length
        kit = math.hypot(dnl_vt * A_VT / math.sqrt(area), dnl_beta * A_BETA / math.sqrt(area))
        sigma, region, overdrive = paper_sigma(op, area)
        paper = dnl_beta * sigma if name.split(".")[3].startswith("xml") else 0.0
        rows.append((name.split(".")[3], op, overdrive, region, dnl_vt, dnl_beta, kit, paper))
    return step / lsb - 1, rows


def report(corner_name, dnl, rows):
    print(f"mismatch: {corner_name}, DNL at code 127 {dnl:+.4f} LSB without mismatch")
    print(f"{'device':10} {'ids uA':>7} {'vgs':>6} {'vds':>6} {'vod':>6} {'vdss':>6} {'gm/id':>6} "
          f"{'reg':>4} {'dDNL/dVT':>9} {'dDNL/db':>8} {'kit':>7} {'paper':>7}")
    for name, op, overdrive, region, dnl_vt, dnl_beta, kit, paper in rows:
        print(f"{name:10} {op['ids'] * 1e6:7.3f} {op['vgs']:6.3f} {op['vds']:6.3f} {overdrive:6.3f} "
              f"{op['vdss']:6.3f} {op['gm'] / op['ids']:6.2f} {region:>4} {dnl_vt:9.2f} {dnl_beta:8.2f} "
              f"{kit:7.4f} {paper:7.4f}")
    kit_total = math.sqrt(sum(row[6] ** 2 for row in rows))
    paper_total = math.sqrt(sum(row[7] ** 2 for row in rows if row[0].startswith("xml")))
    print(f"sigma_kit_lsb = {kit_total:.4f}")
    print(f"sigma_paper_lsb = {paper_total:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", help="corners of the locked limits, such as tt")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/netlist",
                        help="folder of the leaf netlists, for a candidate that is not built")
    args = parser.parse_args()
    halves = devices(args.netlists / "core.spice", "n.xdut.xcore")
    for corner_name in args.corners:
        folder = args.out / corner_name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sensitivity.sp").write_text(deck(corner(corner_name), halves, args.netlists.resolve()))
        (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(
            f"osdi {OSDI / name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
        print(f"mismatch: running {folder / 'sensitivity.sp'}")
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "sensitivity.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
        if result.returncode or "Transient op started" in (folder / "run.log").read_text():
            print(f"mismatch: ngspice failed at {corner_name}, see {folder / 'run.log'}", file=sys.stderr)
            return 1
        report(corner_name, *analyse(folder, halves))
    return 0


if __name__ == "__main__":
    sys.exit(main())
