#!/usr/bin/env python3
"""Crossing runs outside CI"""

import argparse
import csv
import datetime
import json
import math
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.linearity import SweepError, operating_limit, read_sweep  # noqa: E402
from measure.stability import StabilityError, read_sweeps, top_gain  # noqa: E402
from scripts.results import bound  # noqa: E402

CONFIG = "crossings/kirtrim_crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"

# Longest first, so that the last runs to start are short ones.
BENCHES = ["stability", "linearity", "psrr", "startup", "refon"]
BLOCKS = {
    "linearity": "core and feedback",
    "stability": "OTA, dump follower and VG loop",
    "psrr": "supply paths to OUT",
    "startup": "bias and replica",
    "refon": "bias start-up after the reference and after a supply dip",
}
TITLES = {"psrr": "Supply rejection"}
RECORD = "crossing.json"
TEMPCO_RANGE = (0, 70)
LOG = "sim.log"


def load(path):
    """A configuration and everything that it includes, first file first"""
    data = tomllib.loads((ROOT / path).read_text())
    included = data.get("include", [])
    parts = []
    for name in [included] if isinstance(included, str) else included:
        parts += load(name)
    return [(path, data)] + parts


def corners(config=CONFIG):
    """Corners of the crossing file, then those of the files it includes"""
    own, others = [], []
    for path, data in load(config):
        (own if path == config else others).extend(data.get("corner", []))
    return own, others


def rows(config=CONFIG):
    """Rows that hold the benches at every corner, in the order of the files"""
    found = []
    for _, data in reversed(load(config)):
        for row in data.get("spec", []):
            bench = row["figure"].partition(".")[0]
            if bench in BENCHES and not (row.get("samples") or row.get("stretch") or row.get("corners")):
                found.append(row)
    return found


def plan(config=CONFIG):
    """Every crossing and bench, and the linearity runs at CI's own res wcs corners"""
    own, others = corners(config)
    runs = [(corner["name"], bench) for corner in own for bench in BENCHES]
    runs += [(corner["name"], "linearity") for corner in others if corner.get("res") == "wcs"]
    return runs


def folder(corner, bench):
    return f"{OUT}/{corner}/{bench}"


def command(corner, bench):
    # Leave the mismatch rows out, or each linearity run also draws their 20 samples at the crossing.
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", folder(corner, bench)]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return "no commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if changed else "")


def run(corner, bench, revision):
    """One signoff sim, its output and a record of how it ended"""
    line = command(corner, bench)
    started = datetime.datetime.now(datetime.timezone.utc)
    process = subprocess.run(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()

    out = ROOT / folder(corner, bench)
    out.mkdir(parents=True, exist_ok=True)
    (out / LOG).write_text(process.stdout)
    record = {
        "command": " ".join(line),
        "commit": revision,
        "date": started.strftime("%Y-%m-%d %H:%M UTC"),
        "exit": process.returncode,
        "seconds": round(seconds),
    }
    (out / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return record


def printed(log, bench, corner):
    """Figures of the line 'BENCH CORNER: a=1, b=2', or the reason printed in their place"""
    head = f"{bench} {corner}: "
    for line in log.splitlines():
        if not line.startswith(head):
            continue
        text = line[len(head):].partition("; see ")[0]
        figures = {}
        for pair in text.split(", "):
            name, equals, value = pair.partition("=")
            try:
                figures[name] = float(value) if equals else None
            except ValueError:
                figures[name] = None
            if figures[name] is None or not math.isfinite(figures[name]):
                return {}, text
        return figures, ""
    return {}, "signoff sim printed no figures"


def verdicts(log):
    """signoff's own verdict on each row, from lines 'row NAME, met ...'"""
    found = {}
    for line in log.splitlines():
        if line.startswith("row ") and ", " in line:
            name, _, rest = line[4:].partition(", ")
            found[name] = next((word for word in ("met", "missed", "not measured") if rest.startswith(word)),
                               rest)
    return found


def judged(out):
    """Row values from spec/values.csv"""
    path = out / "spec" / "values.csv"
    if not path.exists():
        return {}
    with open(path, newline="") as handle:
        return {row["row"]: float(row["value"]) for row in csv.DictReader(handle) if row["value"]}


def holds(row, value):
    return not (("max" in row and value > row["max"]) or ("min" in row and value < row["min"]))


def result(corner, bench, bench_rows):
    """Figures, row values and verdict of one run from its folder"""
    out = ROOT / folder(corner, bench)
    entry = {"corner": corner, "bench": bench, "figures": {}, "values": {}, "others": [], "record": None}
    if not (out / RECORD).exists():
        entry["verdict"] = "failed, not run"
        return entry
    record = json.loads((out / RECORD).read_text())
    entry["record"] = record
    log = (out / LOG).read_text() if (out / LOG).exists() else ""
    entry["figures"], reason = printed(log, bench, corner)
    values = judged(out)
    entry["values"] = {row["name"]: values.get(row["name"]) for row in bench_rows}

    # signoff sim exits 1 when any row it judged is missed, also one that this page leaves out
    said = verdicts(log)
    explained = "missed" in said.values() and all(word in ("met", "missed") for word in said.values())
    entry["others"] = sorted(name for name, word in said.items()
                             if word == "missed" and name not in entry["values"])

    missing = [name for name, value in entry["values"].items() if value is None]
    if reason:
        entry["verdict"] = f"failed, {reason}"
    elif missing:
        entry["verdict"] = f"failed, no figure for {', '.join(missing)}"
    elif record["exit"] and not explained:
        entry["verdict"] = f"failed, signoff sim exited with {record['exit']}"
    else:
        missed = [row["name"] for row in bench_rows if not holds(row, entry["values"][row["name"]])]
        disagree = [name for name in entry["values"]
                    if said.get(name) != ("missed" if name in missed else "met")]
        if disagree:
            entry["verdict"] = f"failed, signoff's verdict differs for {', '.join(disagree)}"
        elif missed:
            entry["verdict"] = f"missed {', '.join(missed)}"
        else:
            entry["verdict"] = "met"
    return entry


def limit_entry(corner, bound):
    """Operating limit at one res wcs corner from its linearity sweep"""
    path = (ROOT / folder(corner["name"], "linearity") / "spec" / "linearity" / corner["name"]
            / "linearity.txt")
    try:
        data = read_sweep(path)
        top = operating_limit(data["code"], data["vout"], bound)
    except (OSError, SweepError) as error:
        return {"corner": corner, "code": None, "reason": str(error).replace(str(ROOT) + "/", "")}
    return {"corner": corner, "code": top, "out": data["vout"][top], "full": data["vout"][-1]}


def top_entry(corner):
    """OTA loop gain at code 255 from a stability run's own sweep file, also where its post failed"""
    path = ROOT / folder(corner, "stability") / "spec" / "stability" / corner / "stability_ota.txt"
    try:
        return top_gain(read_sweeps(path)), ""
    except (OSError, StabilityError) as error:
        return None, str(error).replace(str(ROOT) + "/", "")


def coefficient(cold, hot, span):
    """Temperature coefficient in ppm/K, against the mean of both ends"""
    return (hot - cold) / ((hot + cold) / 2) / span * 1e6


def tempco(corners, linearity):
    """LSB temperature coefficient between 0 C and 70 C for each MOS corner, supply and res corner run at both"""
    found = []
    for cold in corners:
        if cold["temp"] != TEMPCO_RANGE[0]:
            continue
        hot = next((corner for corner in corners if corner["temp"] == TEMPCO_RANGE[1]
                    and all(corner.get(key, "typ") == cold.get(key, "typ") for key in ("process", "res"))
                    and corner["vdd"] == cold["vdd"]), None)
        if hot is None:
            continue
        pair = [linearity[corner["name"]] for corner in (cold, hot)]
        if any(entry["verdict"] != "met" or entry["figures"].get("lsb_mv") is None for entry in pair):
            continue
        lsb_cold, lsb_hot = (entry["figures"]["lsb_mv"] for entry in pair)
        ppm = coefficient(lsb_cold, lsb_hot, TEMPCO_RANGE[1] - TEMPCO_RANGE[0])
        found.append({"cold": cold, "hot": hot, "lsb_cold": lsb_cold, "lsb_hot": lsb_hot, "ppm": ppm})
    found.sort(key=lambda entry: ("tbw".index(entry["cold"].get("res", "typ")[0]), entry["cold"]["vdd"],
                                  "stf".index(entry["cold"]["process"][0])))
    return found


def table(headers, lines):
    """A reStructuredText simple table"""
    lines = [[str(cell) for cell in line] for line in lines]
    widths = [max(len(text) for text in column) for column in zip(headers, *lines)]
    border = "  ".join("=" * width for width in widths)
    text = [border, "  ".join(header.ljust(width) for header, width in zip(headers, widths)).rstrip(), border]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [border, ""])


def number(value):
    return "" if value is None else f"{value:.4g}"


def describe(corner):
    return [corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
            f"{corner['vdd']:.2f}", f"{corner['temp']:g}"]


def report(config=CONFIG, doc=DOC):
    """Write the crossing page from the run folders"""
    own, others = corners(config)
    all_rows = rows(config)
    inl = next(row for row in all_rows if row["figure"] == "linearity.inl_lsb")
    entries = []
    for corner, bench in plan(config):
        bench_rows = [row for row in all_rows if row["figure"].startswith(bench + ".")]
        entries.append(result(corner, bench, bench_rows))

    ok = sum(entry["verdict"] == "met" for entry in entries)
    dates = sorted(entry["record"]["date"] for entry in entries if entry["record"])
    revisions = sorted({entry["record"]["commit"] for entry in entries if entry["record"]})

    page = [
        f".. Generated by scripts/crossings.py from the runs in {OUT}/. Do not edit it by hand.",
        "",
        "Crossing runs",
        "=============",
        "",
        f"kirtrim is signed off in CI at the {', '.join(corner['name'] for corner in others[:-1])} and "
        f"{others[-1]['name']} corners. The crossings on this page "
        "combine the ends of the specification's supply, temperature, resistor and MOS ranges that those "
        "corners leave out. Every crossing runs the shortest bench of each block once: linearity for the "
        "core and feedback, stability for the OTA, the dump follower and the VG loop, psrr for the supply "
        "paths to OUT, startup for the bias and the replica, and refon for the bias's start-up after the "
        "reference and after a supply dip. "
        "hbt stays typical, because no bipolar device is used.",
        "",
        f"The runs are signoff's own simulations of ``{config}``, which includes ``signoff/kirtrim.toml``, "
        "so they use the netlists, models and benches of CI, and they follow that configuration when it "
        "changes. CI never runs them. You can repeat every run and rewrite this page with ``make crossings``, "
        "or rewrite the page alone from the existing run folders with ``python3 scripts/crossings.py --report``.",
        "",
        f"{ok} of {len(entries)} runs met every row. The runs were made on commit "
        f"{', '.join(revisions) or 'none'}, from {dates[0] if dates else 'never'} to "
        f"{dates[-1] if dates else 'never'}. A run that crashed, timed out or printed no figure is listed "
        "as failed. signoff ends a run that exceeds its bench's time and prints the reason in place of "
        "the figures.",
        "",
        "Crossings",
        "---------",
        "",
        table(["Crossing", "MOS", "res", "cap", "VDD (V)", "Temperature (C)"],
              [describe(corner) for corner in own]
              + [describe(corner) for corner in others if corner.get("res") == "wcs"]),
        "The last line is the rhigh corner of CI, whose linearity is run here again for the operating limit.",
        "",
        "Rows",
        "----",
        "",
        table(["Row", "Figure", "Limit", "Unit", "Blocks"],
              [[row["name"], row["figure"], bound(row), row.get("unit", ""),
                BLOCKS[row["figure"].partition(".")[0]]] for row in all_rows]),
    ]

    left_out = sorted({name for entry in entries for name in entry["others"]})
    if left_out:
        page += [
            f"signoff sim also judges {', '.join(left_out)} at each crossing, because ``--corner`` replaces the "
            "corners that a row names. The specification holds those rows at fewer corners, so this page "
            "leaves them out. Their misses are why signoff sim exits with 1 on runs that met every row here.",
            "",
        ]

    for bench in BENCHES:
        bench_rows = [row for row in all_rows if row["figure"].startswith(bench + ".")]
        chosen = [entry for entry in entries if entry["bench"] == bench]
        title = TITLES.get(bench, bench.capitalize())
        page += [title, "-" * len(title), ""]
        page.append(table(["Crossing"] + [f"{row['name']} ({bound(row)})" for row in bench_rows] + ["Verdict"],
                          [[entry["corner"]] + [number(entry["values"].get(row["name"])) for row in bench_rows]
                           + [entry["verdict"]] for entry in chosen]))
        names = []
        for entry in chosen:
            names += [name for name in entry["figures"] if name not in names]
        if names:
            page += ["Every figure that the bench printed:", ""]
            page.append(table(["Crossing"] + names,
                              [[entry["corner"]] + [number(entry["figures"].get(name)) for name in names]
                               for entry in chosen]))

    # LSB, offset and top-code OTA gain of every crossing
    listed = own + [corner for corner in others if corner.get("res") == "wcs"]
    linearity = {entry["corner"]: entry for entry in entries if entry["bench"] == "linearity"}
    psrr = {entry["corner"]: entry["figures"].get("psrr_db") for entry in entries if entry["bench"] == "psrr"}
    tops = {corner["name"]: top_entry(corner["name"]) for corner in own}
    summary = []
    for corner in listed:
        figures = linearity[corner["name"]]["figures"]
        # CI's own corners run only linearity here
        gain, reason = tops.get(corner["name"], (None, ""))
        summary.append(describe(corner) + [number(figures.get("lsb_mv")), number(figures.get("offset_mv")),
                                           f"failed, {reason}" if reason else number(gain),
                                           number(psrr.get(corner["name"])),
                                           linearity[corner["name"]]["verdict"]])
        print(f"crossings: {corner['name']}: lsb_mv = {number(figures.get('lsb_mv')) or 'none'}, "
              f"offset_mv = {number(figures.get('offset_mv')) or 'none'}, "
              f"ota_gain_top_db = {number(gain) or 'none'}, "
              f"psrr_db = {number(psrr.get(corner['name'])) or 'none'}", flush=True)
    coefficients = tempco(listed, linearity)
    page += [
        "LSB and OTA gain at the top code",
        "--------------------------------",
        "",
        "The LSB is the linearity bench's endpoint LSB, (V(255) - V(0)) / 255, with the bench's fixed 8 uA "
        "reference, so it follows the rhigh feedback resistor's corner and temperature. The offset is OUT at code "
        "0 less VREF. The OTA gain at code 255 is the OTA loop gain at 1 Hz that the stability bench's OTA response "
        "gives at the top code. It is computed from the run's own sweep file, so it is given also where the "
        "bench's post failed, and it is negative where the output stage has clipped. The supply rejection is "
        "the psrr bench's psrr_db, the worst over codes 0, 128 and 255 from 1 Hz to 100 kHz. Where the "
        "linearity run missed its rows, the top codes clip and the endpoint LSB includes them.",
        "",
        table(["Crossing", "MOS", "res", "cap", "VDD (V)", "Temperature (C)", "LSB (mV)", "Offset (mV)",
               "OTA gain at code 255 (dB)", "psrr_db (dB)", "Linearity"], summary),
        "The rhigh corner of CI runs only its linearity here, and CI's own run gives its other figures.",
        "",
        "LSB temperature coefficient",
        "---------------------------",
        "",
        f"The coefficient is (LSB({TEMPCO_RANGE[1]} C) - LSB({TEMPCO_RANGE[0]} C)) over the mean of both LSBs and "
        f"{TEMPCO_RANGE[1] - TEMPCO_RANGE[0]} K, for every MOS corner, supply and res corner that was run at both "
        "temperatures. A pair with a linearity run that missed its rows is left out, because its endpoint LSB "
        "includes clipped codes. With the fixed reference of the benches it is the temperature coefficient of the "
        "rhigh feedback resistor.",
        "",
        table(["res", "MOS", "VDD (V)", f"LSB at {TEMPCO_RANGE[0]} C (mV)", f"LSB at {TEMPCO_RANGE[1]} C (mV)",
               "Coefficient (ppm/K)", "Crossings"],
              [[entry["cold"].get("res", "typ"), entry["cold"]["process"], f"{entry['cold']['vdd']:.2f}",
                f"{entry['lsb_cold']:.4f}", f"{entry['lsb_hot']:.4f}", f"{entry['ppm']:.0f}",
                f"{entry['cold']['name']}, {entry['hot']['name']}"] for entry in coefficients]),
    ]

    limits = [limit_entry(corner, inl["max"]) for corner in own + others if corner.get("res") == "wcs"]
    limits.sort(key=lambda entry: (entry["corner"]["vdd"], entry["corner"]["temp"],
                                   "stf".index(entry["corner"]["process"][0])))
    page += [
        "Operating limit at res wcs",
        "--------------------------",
        "",
        "With rhigh at wcs the feedback resistor, and with it the full scale, is largest, so the top codes "
        "can reach the output stage's headroom below VDD. The table gives, for each supply, temperature and "
        f"MOS corner run at res wcs, the highest code N whose endpoint INL over codes 0 to N, against the line "
        f"through codes 0 and N, stays within {inl['max']:g} LSB (the limit of the {inl['name']} row). "
        "Codes 0 to N can be used there. N is 255 where the whole range meets the row. Where N is below 255 "
        "and VDD - OUT at N is large, N is set by low codes that fail, not by the headroom, and the linearity "
        "table above shows the cause.",
        "",
        table(["VDD (V)", "Temperature (C)", "MOS", "N", "OUT at N (V)", "VDD - OUT at N (mV)", "OUT at 255 (V)",
               "Crossing"],
              [[f"{entry['corner']['vdd']:.2f}", f"{entry['corner']['temp']:g}", entry["corner"]["process"]]
               + ([entry["code"], f"{entry['out']:.4f}", f"{(entry['corner']['vdd'] - entry['out']) * 1e3:.0f}",
                   f"{entry['full']:.4f}"] if entry["code"] is not None
                  else [f"failed, {entry['reason']}", "", "", ""])
               + [entry["corner"]["name"]] for entry in limits]),
        "Runs",
        "----",
        "",
        "Each run is one signoff sim of one bench at one crossing, with an output folder of its own.",
        "",
        table(["Crossing", "Bench", "Command", "Commit", "Date", "Exit", "Time (s)"],
              [[entry["corner"], entry["bench"]]
               + ([f"``{entry['record']['command']}``", entry["record"]["commit"], entry["record"]["date"],
                   entry["record"]["exit"],
                   entry["record"]["seconds"]] if entry["record"] else ["not run", "", "", "", ""])
               for entry in entries]),
    ]
    (ROOT / doc).write_text("\n".join(page))
    print(f"crossings: wrote {doc}, {ok} of {len(entries)} runs met every row")
    return entries


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulations at a time (default 3)")
    parser.add_argument("--report", action="store_true", help=f"only rewrite {DOC} from the run folders")
    parser.add_argument("--corner", action="append", help="run only this crossing (repeatable)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    if not arguments.report:
        runs = [(corner, bench) for corner, bench in plan()
                if not arguments.corner or corner in arguments.corner]
        if not runs:
            parser.error("no crossing of that name")
        revision = commit()
        lock = threading.Lock()
        done = []
        begun = time.monotonic()

        def one(job):
            corner, bench = job
            with lock:
                print(f"crossings: start {corner} {bench}", flush=True)
            record = run(corner, bench, revision)
            with lock:
                done.append(job)
                print(f"crossings: [{len(done)}/{len(runs)}] {corner} {bench}, exit {record['exit']}, "
                      f"{record['seconds']} s, "
                      f"{round(time.monotonic() - begun)} s in all", flush=True)

        print(f"crossings: {len(runs)} runs, {arguments.jobs} at a time, on commit {revision}", flush=True)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(one, sorted(runs, key=lambda job: BENCHES.index(job[1]))))

    entries = report()
    for entry in entries:
        if entry["verdict"] != "met":
            print(f"crossings: {entry['corner']} {entry['bench']}: {entry['verdict']}")
    return 0 if all(entry["verdict"] == "met" for entry in entries) else 1


if __name__ == "__main__":
    sys.exit(main())
