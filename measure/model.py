"""Model parameter fit and model agreement"""

import math

from measure.linearity import CODES, BITS, SweepError, check_codes, read_records

POINT_CODES = [0] + [1 << bit for bit in range(BITS)]
NOISE_BAND = (1.0, 100e3)


class ModelError(ValueError):
    pass


def read_points(path):
    """Operating points of the fit deck, keyed by code"""
    try:
        data = read_records(path, "kirtrim model points", ["code", "vout", "isupply", "viref"])
    except SweepError as error:
        raise ModelError(str(error)) from None
    points = {}
    for index, code in enumerate(data["code"]):
        if code != int(code) or int(code) in points:
            raise ModelError(f"{path}: code {code:g} is not a new whole code")
        points[int(code)] = {name: data[name][index] for name in data if name != "code"}
    missing = [code for code in POINT_CODES if code not in points]
    if missing:
        raise ModelError(f"{path}: no point for code {', '.join(str(code) for code in missing)}")
    return points


def read_sweep(path):
    """Codes and outputs of a 256-code sweep"""
    try:
        data = read_records(path, "kirtrim model sweep", ["code", "vout"])
        check_codes(data["code"])
    except SweepError as error:
        raise ModelError(f"{path}: {error}") from None
    return data["vout"]


def fit_levels(points, vref):
    """Offset against VREF and the weight of each bit, from code 0 and the single bits"""
    zero = points[0]["vout"]
    weights = [points[1 << bit]["vout"] - zero for bit in range(BITS)]
    for bit, weight in enumerate(weights):
        if not weight > 0:
            raise ModelError(f"bit {bit} weight {weight * 1e3:.4g} mV is not positive")
    return zero - vref, weights


def model_levels(offset, weights, vref):
    """Model output at every code, by superposition"""
    return [vref + offset + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(CODES)]


def fit_noise(frequencies, densities, band=NOISE_BAND):
    """White and flicker power densities, S(f) = white + flicker / f, fitted over band.

    densities are in V/sqrt(Hz). The fit weighs every point by its own power, so that the
    flicker end and the white end count alike. A term that would come out negative is
    dropped and the other fitted alone.
    """
    if len(frequencies) != len(densities):
        raise ModelError(f"{len(frequencies)} frequencies for {len(densities)} densities")
    low, high = band
    chosen = [(frequency, density ** 2) for frequency, density in zip(frequencies, densities)
              if low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9)]
    if len(chosen) < 4:
        raise ModelError(f"{len(chosen)} noise points in {low:g} Hz to {high:g} Hz")
    if min(frequency for frequency, _ in chosen) > low * 1.001 or max(frequency for frequency, _ in chosen) < high * 0.999:
        raise ModelError(f"noise spectrum does not span {low:g} Hz to {high:g} Hz")
    for frequency, power in chosen:
        if not (math.isfinite(power) and power > 0):
            raise ModelError(f"noise density at {frequency:g} Hz is {math.sqrt(power) if power >= 0 else power}")

    # weighted least squares on 1 and 1/f, each row divided by its power
    rows = [(1 / power, 1 / (frequency * power)) for frequency, power in chosen]
    a11 = sum(x * x for x, _ in rows)
    a12 = sum(x * y for x, y in rows)
    a22 = sum(y * y for _, y in rows)
    b1 = sum(x for x, _ in rows)
    b2 = sum(y for _, y in rows)
    determinant = a11 * a22 - a12 * a12
    white = (b1 * a22 - b2 * a12) / determinant
    flicker = (a11 * b2 - a12 * b1) / determinant
    if white < 0:
        white, flicker = 0.0, b2 / a22
    elif flicker < 0:
        white, flicker = b1 / a11, 0.0
    return white, flicker


def band_noise(white, flicker, band=NOISE_BAND):
    """RMS noise of the white and flicker densities over band"""
    low, high = band
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def time_constant(times, values, start, final, step_time):
    """Time after step_time at which a step from start to final first covers 1 - 1/e of its height.

    That is the time constant of a single pole. The first crossing is taken, so that a response
    that rings or settles slowly still gives its pole.
    """
    height = final - start
    if abs(height) < 1e-9:
        raise ModelError(f"step of {height:g} V is too small to time")
    before = [value for time, value in zip(times, values) if time < step_time]
    if not before or abs(before[-1] - start) > 0.1 * abs(height):
        level = f"{before[-1]:.6g} V" if before else "no sample"
        raise ModelError(f"output before the step is {level}, not {start:.6g} V")
    level = start + (1 - math.exp(-1)) * height
    after = [(time, value) for time, value in zip(times, values) if time >= step_time]
    for (time, value), (next_time, next_value) in zip(after, after[1:]):
        if (next_value - level) * height >= 0:
            if next_value == value:
                return next_time - step_time
            crossing = time + (next_time - time) * (level - value) / (next_value - value)
            return max(crossing, time) - step_time
    raise ModelError(f"output never reaches {level:.6g} V after the step")


def agreement(transistor, model):
    """Worst |model - transistor| over every code, in LSB of the transistor sweep, and its code"""
    if len(transistor) != CODES or len(model) != CODES:
        raise ModelError(f"{len(transistor)} transistor and {len(model)} model codes, expected {CODES}")
    lsb = (transistor[-1] - transistor[0]) / (CODES - 1)
    if not lsb > 0:
        raise ModelError(f"transistor full scale {transistor[-1] - transistor[0]:g} V is not positive")
    errors = [(simulated - measured) / lsb for measured, simulated in zip(transistor, model)]
    code = max(range(CODES), key=lambda index: abs(errors[index]))
    return abs(errors[code]), code, lsb
