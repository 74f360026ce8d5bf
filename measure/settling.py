"""Settling time and glitch of the 127 to 128 step"""

import os
import sys
from pathlib import Path

from measure.waveform import WaveformError, excursion, read_columns, read_values, settle_time

BAND_LSB = 0.5
# one LSB, within the DNL limit
STEP_LSB = (0.5, 1.5)


def figures(rows, final, start, lsb, shift_time, load_time):
    """Figures of the step at load_time, after the second word was shifted in from shift_time"""
    if not lsb > 0:
        raise WaveformError(f"LSB {lsb:g} V is not positive")
    if not shift_time < load_time:
        raise WaveformError(f"shift at {shift_time:g} s does not come before the load edge at {load_time:g} s")
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]

    # hold the code 127 level while the second word is shifted in
    shifting = [value for time, value in zip(times, values) if shift_time <= time < load_time]
    if not shifting:
        raise WaveformError(f"no sample between {shift_time:g} s and {load_time:g} s")
    band = BAND_LSB * lsb
    left = excursion(shifting, start - band, start + band)
    if left > 0:
        raise WaveformError(f"output left the code 127 level by {left * 1e3:.4g} mV while the second word "
                            "was shifted in, so the code did not wait for LOAD")

    # one LSB up at the load edge
    before = shifting[-1]
    step = (values[-1] - before) / lsb
    if not STEP_LSB[0] <= step <= STEP_LSB[1]:
        raise WaveformError(f"step of {step:.4g} LSB at the load edge, not one LSB")

    settle = settle_time(times, values, final, band, load_time)
    after = [value for time, value in zip(times, values) if time >= load_time]
    glitch = excursion(after, min(before, final), max(before, final))
    return {"settle_us": settle * 1e6, "glitch_mv": glitch * 1e3, "step_lsb": step}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"settling: reading {folder / 'settling.txt'}")
    try:
        final, start, lsb, shift_time, load_time = read_values(
            folder / "settling_reference.txt", ["final", "start", "lsb", "t_shift", "t_load"])
        results = figures(read_columns(folder / "settling.txt", 1), final, start, lsb, shift_time, load_time)
    except (OSError, WaveformError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
