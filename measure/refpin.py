"""IREF pin against the supply in a transient"""

import argparse
import os
import sys
from pathlib import Path

from measure.waveform import WaveformError, read_columns

LIMIT_MV = 50.0
RECORD = "reference_pin.txt"


def over_vdd(times, iref, vdd):
    """Highest V(IREF) - V(VDD) of a run and its time"""
    if not (len(times) == len(iref) == len(vdd)):
        raise WaveformError(f"{len(times)} times for {len(iref)} IREF and {len(vdd)} VDD samples")
    if len(times) < 2:
        raise WaveformError(f"{len(times)} samples of the IREF pin")
    difference, time = max((pin - supply, time) for time, pin, supply in zip(times, iref, vdd))
    return difference, time


def check(path, bench):
    """Fail when V(IREF) passes V(VDD) by more than the limit, naming the time"""
    try:
        rows = read_columns(path, 2)
    except OSError as error:
        raise WaveformError(f"{bench}: no record of the IREF pin: {error}") from None
    difference, time = over_vdd([row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows])
    if difference * 1e3 > LIMIT_MV:
        raise WaveformError(f"{bench}: V(IREF) is {difference * 1e3:.4g} mV above V(VDD) at {time * 1e6:.6g} us, "
                            f"more than {LIMIT_MV:g} mV")
    return difference, time


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fail when V(IREF) passes V(VDD) by more than 50 mV, "
                                     f"from $SIGNOFF_DIR/{RECORD}")
    parser.add_argument("bench")
    arguments = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / RECORD
    print(f"refpin: reading {path}")
    try:
        difference, time = check(path, arguments.bench)
    except WaveformError as error:
        print(f"refpin: {error}", file=sys.stderr)
        return 1
    print(f"iref_over_vdd_mv = {difference * 1e3:.4g}")
    print(f"refpin: {arguments.bench}: highest V(IREF) - V(VDD) at {time * 1e6:.6g} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
