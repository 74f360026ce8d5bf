"""Start-up time from the supply ramp, and the VG step response"""

import os
import sys
from pathlib import Path

from measure.waveform import WaveformError, check_level, held_level, read_columns, read_values, settle_time

IREF_STEP_TIME = 150e-6
BAND_LSB = 0.5
VG_BAND = 0.02
CODE = 128
# The code 128 level is OUT's mean over the last 20 us before the reference step, where it must
# hold still and lie within the level check of VREF + 128 LSB.
FINAL_WINDOW = 20e-6


def final_level(times, out, vref, lsb):
    """The code 128 level before the reference step, and its offset in LSB from VREF + 128 LSB"""
    final = held_level(times, out, IREF_STEP_TIME - FINAL_WINDOW, IREF_STEP_TIME, lsb)
    return final, check_level(final, vref, CODE, lsb)


def startup(times, out, final, lsb):
    """Time from the start of the ramp until OUT holds within 0.5 LSB of the code 128 value"""
    if not lsb > 0:
        raise WaveformError(f"LSB {lsb:g} V is not positive")
    return settle_time(times, out, final, BAND_LSB * lsb, 0.0, IREF_STEP_TIME)


def vg_step(times, vg):
    """Overshoot and 2 % settling of VG after the reference current step"""
    before = [value for time, value in zip(times, vg) if time <= IREF_STEP_TIME]
    after = [(time, value) for time, value in zip(times, vg) if time > IREF_STEP_TIME]
    if not before or len(after) < 2:
        raise WaveformError("no VG samples around the reference current step")
    initial, final = before[-1], after[-1][1]
    step = final - initial
    if abs(step) < 1e-4:
        raise WaveformError(f"VG moved {step * 1e3:.3f} mV after the reference current step")
    peak = max(value for _, value in after) if step > 0 else min(value for _, value in after)
    overshoot = max((peak - final) / step, 0.0) * 100
    settle = settle_time([time for time, _ in after], [value for _, value in after],
                         final, VG_BAND * abs(step), IREF_STEP_TIME)
    return overshoot, settle


def powerup_peaks(times, out, vg):
    """Highest OUT and VG before the reference current step, with their times"""
    window = [(time, level, gate) for time, level, gate in zip(times, out, vg) if time <= IREF_STEP_TIME]
    if len(window) < 2:
        raise WaveformError("no samples before the reference current step")
    out_peak = max(window, key=lambda sample: sample[1])
    vg_peak = max(window, key=lambda sample: sample[2])
    return out_peak[1], out_peak[0], vg_peak[2], vg_peak[0], window[-1][2]


def supply_peak(times, current):
    """Highest current drawn from the supply before the reference current step, and its time"""
    if len(times) != len(current):
        raise WaveformError(f"{len(times)} times for {len(current)} current samples")
    window = [(time, value) for time, value in zip(times, current) if time <= IREF_STEP_TIME]
    if len(window) < 2:
        raise WaveformError("no supply current samples before the reference current step")
    time, peak = max(window, key=lambda sample: sample[1])
    return peak, time


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"startup: reading {folder / 'startup.txt'}")
    try:
        lsb, vref = read_values(folder / "startup_reference.txt", ["lsb", "vref_level"])
        rows = read_columns(folder / "startup.txt", 2)
        times = [row[0] for row in rows]
        final, offset = final_level(times, [row[1] for row in rows], vref, lsb)
        time = startup(times, [row[1] for row in rows], final, lsb)
        overshoot, settle = vg_step(times, [row[2] for row in rows])
        out_peak, out_time, vg_peak, vg_time, vg_final = powerup_peaks(
            times, [row[1] for row in rows], [row[2] for row in rows])
        # current drawn from VDD, IREF's included, as the deck wrote it
        supply = read_columns(folder / "startup_supply.txt", 1)
        idd_peak, idd_time = supply_peak([row[0] for row in supply], [row[1] for row in supply])
    except (OSError, WaveformError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"startup_us = {time * 1e6:.5g}")
    print(f"out_final_v = {final:.6g}")
    print(f"final_offset_lsb = {offset:.4g}")
    print(f"vg_overshoot_pct = {overshoot:.4g}")
    print(f"vg_settle_us = {settle * 1e6:.4g}")
    print(f"out_peak_v = {out_peak:.4g}")
    print(f"out_peak_us = {out_time * 1e6:.4g}")
    print(f"vg_peak_v = {vg_peak:.4g}")
    print(f"vg_peak_us = {vg_time * 1e6:.4g}")
    print(f"vg_above_final_mv = {(vg_peak - vg_final) * 1e3:.4g}")
    print(f"idd_peak_ua = {idd_peak * 1e6:.4g}")
    print(f"idd_peak_us = {idd_time * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
