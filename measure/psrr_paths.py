"""Each supply path's part of the ripple at OUT"""

import os
import sys
from pathlib import Path

from measure.psrr import CODES, POINTS, PsrrError, rejection, sweeps_of, value_at

PATHS = ("bias", "drivers", "dump", "ota", "reference")


def shares(folder):
    """(code, point, path, rejection in dB, share in percent), the share of the magnitudes' sum"""
    sweeps = {path: sweeps_of(folder / f"psrr_path_{path}") for path in PATHS + ("whole",)}
    found = []
    for code in CODES:
        for point, frequency in POINTS.items():
            values = {path: value_at(sweeps[path][code], frequency) for path in PATHS}
            magnitude = sum(abs(value) for value in values.values())
            for path, value in values.items():
                share = 100 * abs(value) / magnitude if magnitude else 0.0
                found.append((code, point, path, rejection(value), share))
            found.append((code, point, "sum", rejection(sum(values.values())), 100.0))
            found.append((code, point, "whole", rejection(value_at(sweeps["whole"][code], frequency)), 100.0))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"psrr_paths: reading the paths' sweeps in {folder}")
    try:
        found = shares(folder)
    except PsrrError as error:
        print(f"psrr_paths: {error}", file=sys.stderr)
        return 1
    for code, point, path, decibels, share in found:
        print(f"psrr_{path}_code{code}_{point}_db = {decibels:.4g}")
        if path in PATHS:
            print(f"share_{path}_code{code}_{point}_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
