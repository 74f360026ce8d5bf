"""Transient waveforms and their settling"""

import bisect
import math
from pathlib import Path


class WaveformError(ValueError):
    pass


def read_columns(path, columns):
    """Rows of a wrdata file: time, value pairs for each vector"""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value not finite")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} samples")
    for previous, row in zip(rows, rows[1:]):
        if row[0] < previous[0]:
            raise WaveformError(f"{path}: time runs backwards at {row[0]:g} s")
    return rows


def read_values(path, names):
    """Scalars printed as "name = value" lines"""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                values[name.strip().rpartition(".")[2]] = float(value)
            except ValueError:
                raise WaveformError(f"{path}: {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    return [values[name] for name in names]


def settle_time(times, values, target, band, start, end=None):
    """Time from start until values stay within band of target up to end.

    Fails when the waveform never enters the band or is outside it at end.
    """
    if not band > 0:
        raise WaveformError(f"band {band:g} is not positive")
    end = times[-1] if end is None else end
    if end > times[-1] or start >= end:
        raise WaveformError(f"window {start:g} s to {end:g} s is outside the run")
    window = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if not window or abs(window[-1][1] - target) > band:
        last = window[-1][1] if window else float("nan")
        raise WaveformError(f"output {last:.6g} V at {end:g} s is not within {band:g} V of {target:.6g} V")
    settled = start
    for (time, value), (next_time, next_value) in zip(window, window[1:]):
        if abs(next_value - target) > band:
            settled = next_time
        elif abs(value - target) > band:
            # interpolate the entry into the band
            edge = target + math.copysign(band, value - target)
            settled = time + (next_time - time) * (edge - value) / (next_value - value)
    return settled - start


# The level check allows the gain error row's 3 % and 2 LSB for the offset.
GAIN_TOLERANCE = 0.03
OFFSET_TOLERANCE_LSB = 2.0


def check_level(level, vref, code, lsb):
    """Fail when an output level is not that of its code, VREF + code x LSB, within the tolerance"""
    if not lsb > 0:
        raise WaveformError(f"LSB {lsb:g} V is not positive")
    expected = vref + code * lsb
    tolerance = (GAIN_TOLERANCE * code + OFFSET_TOLERANCE_LSB) * lsb
    if abs(level - expected) > tolerance:
        raise WaveformError(f"output {level:.6g} V is {(level - expected) / lsb:+.3g} LSB from code {code:g} "
                            f"({expected:.6g} V), more than {tolerance / lsb:.3g} LSB")
    return (level - expected) / lsb


def value_at(times, values, moment):
    """Linear interpolation of values at moment, inside the run"""
    if not times[0] <= moment <= times[-1]:
        raise WaveformError(f"{moment * 1e6:.6g} us is outside the run")
    index = bisect.bisect_left(times, moment)
    if times[index] == moment:
        return values[index]
    before, after = index - 1, index
    share = (moment - times[before]) / (times[after] - times[before])
    return values[before] + share * (values[after] - values[before])


def mean_over(times, values, start, end):
    """Time-weighted mean of values from start to end"""
    if not start < end:
        raise WaveformError(f"empty window from {start * 1e6:.6g} us to {end * 1e6:.6g} us")
    window = [(start, value_at(times, values, start))]
    window += [(time, value) for time, value in zip(times, values) if start < time < end]
    window.append((end, value_at(times, values, end)))
    area = sum((next_time - time) * (value + next_value) / 2
               for (time, value), (next_time, next_value) in zip(window, window[1:]))
    return area / (end - start)


# A level read off a waveform must hold within a quarter LSB over its window.
FLAT_LSB = 0.25


def held_level(times, values, start, end, lsb):
    """Mean of values from start to end, which must hold within FLAT_LSB over the window"""
    if not lsb > 0:
        raise WaveformError(f"LSB {lsb:g} V is not positive")
    window = [value_at(times, values, start), value_at(times, values, end)]
    window += [value for time, value in zip(times, values) if start < time < end]
    span = max(window) - min(window)
    if span > FLAT_LSB * lsb:
        raise WaveformError(f"output moves {span / lsb:.3g} LSB from {start * 1e6:.6g} us to {end * 1e6:.6g} us, "
                            f"more than {FLAT_LSB:g} LSB, so it holds no level there")
    return mean_over(times, values, start, end)


def excursion(values, low, high):
    """How far values leave the range from low to high"""
    return max(max(values) - high, low - min(values), 0.0)
