"""Settling time and glitch of the 127 to 128 step"""

import os
import sys
from pathlib import Path

from measure.waveform import (WaveformError, check_level, excursion, held_level, read_columns, read_values,
                              settle_time)

BAND_LSB = 0.5
# one LSB, within the DNL limit
STEP_LSB = (0.5, 1.5)
START_CODE, FINAL_CODE = 127, 128
# The code 127 level is OUT's mean over the last half microsecond before the second word is shifted,
# where it must hold still.
START_WINDOW = 0.5e-6


def levels(rows, final, vref, lsb, shift_time):
    """The code 127 level from the waveform, with both levels checked against VREF + code x LSB"""
    times = [row[0] for row in rows]
    start = held_level(times, [row[1] for row in rows], shift_time - START_WINDOW, shift_time, lsb)
    check_level(start, vref, START_CODE, lsb)
    check_level(final, vref, FINAL_CODE, lsb)
    return start


def figures(rows, final, start, lsb, first_load_time, shift_time, load_time):
    """Figures of the step to final at load_time, after the output held start from first_load_time"""
    if not lsb > 0:
        raise WaveformError(f"LSB {lsb:g} V is not positive")
    if not first_load_time < shift_time < load_time:
        raise WaveformError(f"first load at {first_load_time:g} s, shift at {shift_time:g} s and load at "
                            f"{load_time:g} s are not in that order")
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    if times[-1] <= load_time:
        raise WaveformError(f"run ends at {times[-1]:g} s, before the load edge at {load_time:g} s")

    # check the step of the two reference codes
    step = (final - start) / lsb
    if not STEP_LSB[0] <= step <= STEP_LSB[1]:
        raise WaveformError(f"step of {step:.4g} LSB between the reference codes, not one LSB")

    # Count from the first time the output leaves the code 127 level once the second word
    # starts, or from the first load when it never reached that level.
    band = BAND_LSB * lsb
    held = [(time, value) for time, value in zip(times, values) if time >= shift_time]
    if abs(held[0][1] - start) > band:
        origin = first_load_time
    else:
        origin = next((time for time, value in held if time < load_time and abs(value - start) > band), load_time)

    # Hold code 127 up to the load edge, then settle to 128
    band_before = [time for time, value in zip(times, values) if origin <= time < load_time and abs(value - start) > band]
    settled = max(band_before + [load_time + settle_time(times, values, final, band, load_time)])

    after = [value for time, value in zip(times, values) if time >= load_time]
    before = [value for time, value in zip(times, values) if time < load_time][-1]
    glitch = excursion(after, min(before, final), max(before, final))
    return {"settle_us": (settled - origin) * 1e6, "glitch_mv": glitch * 1e3, "step_lsb": step}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"settling: reading {folder / 'settling.txt'}")
    try:
        final, lsb, vref, first_load_time, shift_time, load_time = read_values(
            folder / "settling_reference.txt", ["final", "lsb", "vref_level", "t_first_load", "t_shift", "t_load"])
        rows = read_columns(folder / "settling.txt", 1)
        start = levels(rows, final, vref, lsb, shift_time)
        results = figures(rows, final, start, lsb, first_load_time, shift_time, load_time)
    except (OSError, WaveformError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
