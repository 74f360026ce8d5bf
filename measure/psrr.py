"""Supply rejection from VDD and VSS to OUT"""

import math
import os
import sys
from pathlib import Path

from measure.stability import StabilityError, read_sweeps

# the codes of benches/psrr.sp, in its order
CODES = (0, 128, 255)
BAND = (1.0, 100e3)
POINTS = {"dc": 1.0, "10k": 10e3, "100k": 100e3}


class PsrrError(ValueError):
    pass


def rejection(value):
    """-20 log|V(OUT)/V(supply)| for a 1 V source"""
    if value == 0:
        return math.inf
    return -20 * math.log10(abs(value))


def sweeps_of(path):
    """One sweep a code, each checked to span the band"""
    try:
        sweeps = read_sweeps(path)
    except (OSError, StabilityError) as error:
        raise PsrrError(str(error)) from None
    if len(sweeps) != len(CODES):
        raise PsrrError(f"{path}: {len(sweeps)} sweeps, expected {len(CODES)} (codes {CODES})")
    for code, sweep in zip(CODES, sweeps):
        if sweep[0][0] > BAND[0] * 1.001 or sweep[-1][0] < BAND[1] * 0.999:
            raise PsrrError(f"{path}: the sweep of code {code} spans {sweep[0][0]:g} Hz to "
                            f"{sweep[-1][0]:g} Hz, not {BAND[0]:g} Hz to {BAND[1]:g} Hz")
    return dict(zip(CODES, sweeps))


def value_at(sweep, frequency):
    """Response at the sweep point nearest a frequency on a log scale"""
    point = min(sweep, key=lambda item: abs(math.log(item[0] / frequency)))
    if abs(math.log(point[0] / frequency)) > 0.01:
        raise PsrrError(f"no sweep point within 1 % of {frequency:g} Hz")
    return point[1]


def at(sweep, frequency):
    """Rejection at the sweep point nearest a frequency"""
    return rejection(value_at(sweep, frequency))


def worst_in_band(sweep):
    """Lowest rejection over the band, and its frequency"""
    inside = [(rejection(value), frequency) for frequency, value in sweep
              if BAND[0] * 0.999 <= frequency <= BAND[1] * 1.001]
    return min(inside)


def figures(vdd_path, vss_path):
    """The bench's figures, as (name, value) in print order"""
    vdd, vss = sweeps_of(vdd_path), sweeps_of(vss_path)
    worst = {code: worst_in_band(sweep) for code, sweep in vdd.items()}
    code = min(worst, key=lambda key: worst[key][0])
    found = [("psrr_db", worst[code][0]), ("psrr_code", code), ("psrr_frequency_hz", worst[code][1]),
             ("psrr_dc_db", min(at(sweep, POINTS["dc"]) for sweep in vdd.values())),
             ("psrr_100k_db", min(at(sweep, POINTS["100k"]) for sweep in vdd.values())),
             ("psrr_vss_db", min(worst_in_band(sweep)[0] for sweep in vss.values()))]
    for each, sweep in vdd.items():
        found += [(f"psrr_code{each}_{point}_db", at(sweep, frequency)) for point, frequency in POINTS.items()]
    for each, sweep in vss.items():
        found += [(f"psrr_vss_code{each}_{point}_db", at(sweep, frequency)) for point, frequency in POINTS.items()]
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"psrr: reading {folder / 'psrr_vdd.txt'} and {folder / 'psrr_vss.txt'}")
    try:
        found = figures(folder / "psrr_vdd.txt", folder / "psrr_vss.txt")
    except PsrrError as error:
        print(f"psrr: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        if not math.isfinite(value):
            print(f"psrr: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
