#!/usr/bin/env python3
"""Results table of the README from signoff's values.csv files"""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow", "fast", "rhigh"]
BEGIN = "<!-- results: written by scripts/results.py, do not edit -->"
END = "<!-- end of results -->"


def read_values(paths):
    """Figures by row and corner, with every mismatch sample of a corner under that corner"""
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                corner = row["where"].partition(" sample ")[0]
                values.setdefault((row["row"], corner), []).append((float(row["value"]), row["netlist"]))
    return values


def worst(row, figures):
    """The figure nearest its bound: the largest under a max, else the smallest"""
    return max(figures) if "max" in row else min(figures)


def read_rows():
    rows = []
    for name in ("kirtrim.limits.toml", "kirtrim.toml", "kirtrim_core.limits.toml", "kirtrim_core.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return rows


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def status(row, figures):
    if not figures:
        return "not run"
    failed = [value for value in figures if ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])]
    if row.get("stretch"):
        return "stretch, missed" if failed else "stretch, met"
    return "missed" if failed else "met"


def drawn_cells():
    """Cells that the whole circuit's configuration simulates from their layout"""
    config = tomllib.loads((ROOT / "signoff" / "kirtrim.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def netlist_label(netlist, drawn):
    """signoff calls a run "schematic" when any of its cells is one, so name the drawn ones"""
    if netlist == "layout":
        return "extracted core"
    if netlist == "schematic" and drawn:
        return f"{', '.join(drawn)} extracted, the rest schematic"
    return netlist


def table(rows, values, run):
    drawn = drawn_cells()
    lines = [BEGIN, "", run, "",
             "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        cells, figures, netlists = [], [], set()
        for corner in CORNERS:
            typical_only = row.get("samples") and corner != "tt"
            if typical_only or ("corners" in row and corner not in row["corners"]):
                cells.append("")
                continue
            found = values.get((row["name"], corner))
            if found is None:
                cells.append("not run")
                continue
            figure = worst(row, [value for value, _ in found])
            seeds = f" ({len(found)} seeds)" if row.get("samples") else ""
            cells.append(f"{figure:.4g}{seeds}")
            figures.append(figure)
            netlists.update(netlist_label(netlist, drawn) for _, netlist in found)
        lines.append(f"| {row['name']} | {bound(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(netlists)) or ''} | {status(row, figures)} |")
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv files of signoff runs")
    parser.add_argument("--run", required=True, help="the command that made the figures")
    arguments = parser.parse_args()
    values = read_values(arguments.values)
    if not values:
        print("results: no figures in the given files", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "uncommitted"
    run = (f"Figures from `{arguments.run}` on {datetime.date.today().isoformat()}, "
           f"on the tree after commit {commit}.")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("results: README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + table(read_rows(), values, run) + tail)
    print(f"results: wrote {len(values)} figures into README.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
