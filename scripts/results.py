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
SHEET_BEGIN = ".. results: written by scripts/results.py, do not edit"
SHEET_END = ".. end of results"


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
    """Every row of every configuration, the whole circuit's first, each with its locked limits"""
    rows = []
    configs = sorted((ROOT / "signoff").glob("kirtrim*.toml"), key=lambda path: (path.stem != "kirtrim", path.stem))
    for path in configs:
        if not path.name.endswith(".limits.toml"):
            limits = path.with_name(path.stem + ".limits.toml")
            for name in (limits, path):
                if name.is_file():
                    rows += tomllib.loads(name.read_text()).get("spec", [])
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


def netlist_label(netlist, row):
    """The drawn block that a run simulated, from its extraction. signoff calls the whole circuit's
    netlists "configured", and they are the whole DAC's extraction."""
    if netlist in ("layout", "configured"):
        cell = row.get("cell", "kirtrim")
        return "extracted DAC" if cell == "kirtrim" else f"extracted {cell}"
    return netlist


# what the command benches simulate, which signoff reports as "configured"
COMMAND_NETLISTS = {
    "model": "model against the extracted DAC",
    "logic": "RTL in Icarus",
    "flow": "routed register, OpenROAD",
}


def columns(row, values):
    """The figure at each corner, the netlists and the status of one row"""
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
        bench = row["figure"].partition(".")[0]
        netlists.update(COMMAND_NETLISTS.get(bench) or netlist_label(netlist, row) for _, netlist in found)
    return cells, ", ".join(sorted(netlists)), status(row, figures)


def table(rows, values, run):
    lines = [BEGIN, "", run, "",
             "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        cells, netlists, verdict = columns(row, values)
        lines.append(f"| {row['name']} | {bound(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {netlists} | {verdict} |")
    lines += ["", END]
    return "\n".join(lines)


def sheet_table(rows, values, run):
    """The same figures as an RST list table, with each row's description"""
    lines = [SHEET_BEGIN, "", run.replace("`", "``"), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] \
        + ["     - Netlist", "     - Status"]
    for row in rows:
        cells, netlists, verdict = columns(row, values)
        unit = f" {row['unit']}" if row.get("unit") else ""
        about = row.get("about", row["name"]).replace("|", "\\|")
        lines += [f"   * - {about}", f"     - {row['name']}",
                  f"     - {bound(row)}{unit}"] + [f"     - {cell}" for cell in cells] \
            + [f"     - {netlists}", f"     - {verdict}"]
    lines += ["", SHEET_END]
    return "\n".join(lines)


def rewrite(path, begin, end, text):
    content = path.read_text()
    if begin not in content or end not in content:
        raise ValueError(f"{path.name} has no results markers")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + text + tail)
    print(f"results: wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="values.csv files of signoff runs")
    parser.add_argument("--run", required=True, help="the command that made the figures")
    parser.add_argument("--commit", help="the commit that the run was made on, by default HEAD")
    arguments = parser.parse_args()
    values = read_values(arguments.values)
    if not values:
        print("results: no figures in the given files", file=sys.stderr)
        return 1
    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                                capture_output=True, text=True).stdout.strip() or "uncommitted"
    run = (f"Figures from `{arguments.run}` on {datetime.date.today().isoformat()}, "
           f"on the tree after commit {commit}.")
    rows = read_rows()
    try:
        rewrite(ROOT / "README.md", BEGIN, END, table(rows, values, run))
        rewrite(ROOT / "doc" / "datasheet.rst", SHEET_BEGIN, SHEET_END, sheet_table(rows, values, run))
    except ValueError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: {len(values)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
