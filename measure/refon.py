"""Recovery after the reference and the supply return"""

import os
import sys
from pathlib import Path

from measure.waveform import (WaveformError, check_level, held_level, mean_over, read_columns, read_values,
                              settle_time, value_at)

CODE = 128
BAND_LSB = 0.5
# OUT must hold over the last 20 us of the run to give the final value
FINAL_WINDOW = 20e-6
IDLE_WINDOW = 5e-6
GAP_WINDOW = 2e-6
SUPPLY_TOLERANCE = 1e-3
LEVEL_TOLERANCE = 1e-9

LEVELS = ["lsb", "vref_level", "supply_level", "dip_level"]
EVENTS = ["reference_on", "reference_off", "reference_restored", "dip_start", "supply_back", "run_end"]
COLUMNS = ["out", "idd", "vdd", "level", "vg"]

# recovery name, the event that starts it and the one that ends its window
RECOVERIES = [
    ("on", "reference_on", "reference_off"),
    ("restored", "reference_restored", "dip_start"),
    ("dip", "supply_back", "run_end"),
]


def samples(waveform, name, start, end):
    """Values of one column from start to end"""
    values = [value for time, value in zip(waveform["time"], waveform[name]) if start <= time <= end]
    if not values:
        raise WaveformError(f"no {name} samples from {start * 1e6:.6g} us to {end * 1e6:.6g} us")
    return values


def check_stimulus(waveform, levels, events):
    """Fail when the reference and the supply did not follow the events that the deck printed"""
    order = [events[name] for name in EVENTS]
    if order != sorted(order) or order[0] <= IDLE_WINDOW:
        raise WaveformError("events out of order: " + ", ".join(f"{name} {events[name] * 1e6:.6g} us" for name in EVENTS))
    if waveform["time"][-1] < events["run_end"]:
        raise WaveformError(f"run ends at {waveform['time'][-1] * 1e6:.6g} us, "
                            f"before {events['run_end'] * 1e6:.6g} us")

    # reference absent before it is switched on and at the end of the interruption, present before each event
    absent = (samples(waveform, "level", 0.0, events["reference_on"])
              + samples(waveform, "level", events["reference_restored"] - GAP_WINDOW, events["reference_restored"]))
    if any(abs(value) > LEVEL_TOLERANCE for value in absent):
        raise WaveformError(f"reference level {max(absent, key=abs):.6g} where the reference must be absent")
    present = (samples(waveform, "level", events["reference_off"] - IDLE_WINDOW, events["reference_off"])
               + samples(waveform, "level", events["dip_start"] - IDLE_WINDOW, events["run_end"]))
    if any(abs(value - 1) > LEVEL_TOLERANCE for value in present):
        raise WaveformError(f"reference level {min(present):.6g} where the reference must be on")

    # supply at its level outside the dip, and at the dip level through it
    steady = samples(waveform, "vdd", events["reference_on"], events["dip_start"])
    steady += samples(waveform, "vdd", events["run_end"] - FINAL_WINDOW, events["run_end"])
    if max(abs(value - levels["supply_level"]) for value in steady) > SUPPLY_TOLERANCE:
        raise WaveformError(f"VDD leaves {levels['supply_level']:.4g} V outside the dip")
    lowest = min(samples(waveform, "vdd", events["dip_start"], events["supply_back"]))
    if abs(lowest - levels["dip_level"]) > SUPPLY_TOLERANCE:
        raise WaveformError(f"VDD dips to {lowest:.4g} V, not {levels['dip_level']:.4g} V")
    return lowest


def final_level(times, out, lsb):
    """OUT over the last window of the run, which must hold still"""
    end = times[-1]
    return held_level(times, out, end - FINAL_WINDOW, end, lsb)


def recoveries(times, out, final, lsb, events):
    """Time from the start of each recovery to OUT within 0.5 LSB of final, held up to the next event"""
    results = {}
    for name, start, end in RECOVERIES:
        try:
            results[name] = settle_time(times, out, final, BAND_LSB * lsb, events[start], events[end])
        except WaveformError as error:
            raise WaveformError(f"recovery {name} from {events[start] * 1e6:.6g} us does not settle: {error}") from None
    return results


def figures(rows, levels, events):
    """Recovery times, the final level, and the idle state with the reference absent"""
    lsb = levels["lsb"]
    if not lsb > 0:
        raise WaveformError(f"LSB {lsb:g} V is not positive")
    waveform = {"time": [row[0] for row in rows]}
    for index, name in enumerate(COLUMNS, start=1):
        waveform[name] = [row[index] for row in rows]
    times, out, idd = waveform["time"], waveform["out"], waveform["idd"]
    lowest = check_stimulus(waveform, levels, events)

    # final value, held to code 128
    final = final_level(times, out, lsb)
    offset = check_level(final, levels["vref_level"], CODE, lsb)

    # each recovery against it
    settled = recoveries(times, out, final, lsb, events)
    worst = max(settled, key=settled.get)

    # Idle state over the last 5 us before the reference first arrives, and at the end of the
    # interruption. The drift shows whether 30 us without a reference was enough to settle.
    idle = (events["reference_on"] - IDLE_WINDOW, events["reference_on"])
    gap = (events["reference_restored"] - GAP_WINDOW, events["reference_restored"])
    dip = samples(waveform, "out", events["dip_start"], events["run_end"])
    return {
        "refon_us": settled[worst] * 1e6,
        "refon_on_us": settled["on"] * 1e6,
        "refon_restored_us": settled["restored"] * 1e6,
        "refon_dip_us": settled["dip"] * 1e6,
        "out_idle_v": mean_over(times, out, *idle),
        "idd_idle_ua": mean_over(times, idd, *idle) * 1e6,
        "out_idle_drift_mv": (value_at(times, out, idle[1]) - value_at(times, out, idle[0])) * 1e3,
        "vg_idle_v": mean_over(times, waveform["vg"], *idle),
        "out_gap_v": mean_over(times, out, *gap),
        "idd_gap_ua": mean_over(times, idd, *gap) * 1e6,
        "vdd_dip_v": lowest,
        "dip_excursion_mv": max(abs(value - final) for value in dip) * 1e3,
        "out_final_v": final,
        "final_offset_lsb": offset,
        "lsb_mv": lsb * 1e3,
    }, worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"refon: reading {folder / 'refon.txt'}")
    try:
        values = read_values(folder / "refon_reference.txt", LEVELS + EVENTS)
        levels = dict(zip(LEVELS, values))
        events = dict(zip(EVENTS, values[len(LEVELS):]))
        results, worst = figures(read_columns(folder / "refon.txt", len(COLUMNS)), levels, events)
    except (OSError, WaveformError) as error:
        print(f"refon: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5g}")
    print(f"refon: the slowest recovery is {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
