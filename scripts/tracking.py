#!/usr/bin/env python3
"""LSB with IREF from a kit rhigh resistor"""

import argparse
import datetime
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.crossings import coefficient, commit, printed, table  # noqa: E402

CONFIG = "crossings/kirtrim_tracking.toml"
OUT = "build/tracking"
LOG = "build/tracking.log"
CORNERS = ["res_typ", "res_bcs", "res_wcs"]
TEMPERATURES = [0, 27, 70]
FIGURES = ["iref_ua", "lsb_fixed_mv", "lsb_mv", "offset_mv"]


class TrackingError(ValueError):
    pass


def command(jobs):
    return ["signoff", "sim", CONFIG, "tracking", "--corner", ",".join(CORNERS),
            "--at", "temp=" + ",".join(str(temp) for temp in TEMPERATURES),
            "--samples", "0", "-j", str(jobs), "--out", OUT]


def results(log):
    """Figures of every res corner and temperature from signoff sim's output"""
    found = {}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            figures, reason = printed(log, "tracking", f"{corner} temp={float(temp)}")
            if reason:
                raise TrackingError(f"{corner} at {temp} C: {reason}")
            missing = [name for name in FIGURES if name not in figures]
            if missing:
                raise TrackingError(f"{corner} at {temp} C: no {', '.join(missing)}")
            found[corner, temp] = figures
    return found


def report(found):
    """The run's two tables in reStructuredText"""
    lines = [[corner.partition("_")[2], f"{temp}", f"{figures['iref_ua']:.3f}", f"{figures['lsb_fixed_mv']:.4f}",
              f"{figures['lsb_mv']:.4f}", f"{figures['offset_mv']:.3f}"]
             for (corner, temp), figures in found.items()]
    text = table(["res", "Temperature (C)", "IREF (uA)", "LSB, fixed 8 uA (mV)", "LSB, rhigh IREF (mV)",
                  "Offset, rhigh IREF (mV)"], lines)

    # coefficients between the coldest and the hottest run
    cold, hot = TEMPERATURES[0], TEMPERATURES[-1]
    span = hot - cold
    rows = []
    for corner in CORNERS:
        rows.append([corner.partition("_")[2]]
                    + [f"{coefficient(found[corner, cold][name], found[corner, hot][name], span):.0f}"
                       for name in ("lsb_fixed_mv", "lsb_mv")])
    text += "\n" + table(["res", f"LSB, fixed 8 uA, {cold} C to {hot} C (ppm/K)",
                          f"LSB, rhigh IREF, {cold} C to {hot} C (ppm/K)"], rows)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time (default 2)")
    parser.add_argument("--report", action="store_true", help=f"only read {LOG} again")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # run every corner and temperature in one signoff sim
    log_path = ROOT / LOG
    if not arguments.report:
        line = command(arguments.jobs)
        revision = commit()
        started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        print(f"tracking: {' '.join(line)}, on commit {revision}, {started}", flush=True)
        begun = time.monotonic()
        process = subprocess.run(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log_path.parent.mkdir(parents=True, exist_ok=True)
        log_path.write_text(process.stdout)
        print(process.stdout, end="")
        print(f"tracking: signoff sim exited with {process.returncode} after {round(time.monotonic() - begun)} s")
        if process.returncode:
            return 1

    # tables from the run's output
    try:
        found = results(log_path.read_text())
    except (OSError, TrackingError) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1
    print(report(found), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
