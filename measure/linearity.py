"""Linearity figures from a 256-code sweep"""

import math
import os
import sys
from pathlib import Path

CODES = 256
BITS = 8
COLUMNS = ["code", "vout", "vsum", "vdump", "vrfb", "vxr", "vxt",
           "vx7", "vx6", "vx5", "vx4", "vx3", "vx2", "vx1", "vx0", "vhead"]


class SweepError(ValueError):
    pass


def read_records(path, header, columns):
    """Read the records that a deck printed, one "name = value" line each"""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != header:
        raise SweepError(f"{path}: not a {header.split()[1]} sweep")
    data = {name: [] for name in columns}
    expected = 0
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip().rpartition(".")[2]
        if not equals or name != columns[expected]:
            raise SweepError(f"{path}:{number}: expected {columns[expected]}, read {line.strip()!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise SweepError(f"{path}:{number}: {value.strip()!r} is not a number") from None
        if not math.isfinite(number_value):
            raise SweepError(f"{path}:{number}: value not finite")
        data[name].append(number_value)
        expected = (expected + 1) % len(columns)
    if expected:
        raise SweepError(f"{path}: last record stops after {columns[expected - 1]}")
    return data


def read_sweep(path):
    return read_records(path, "kirtrim linearity sweep", COLUMNS)


def check_codes(codes):
    if len(codes) != CODES:
        raise SweepError(f"sweep has {len(codes)} codes, expected {CODES}")
    for index, code in enumerate(codes):
        if code != index:
            raise SweepError(f"row {index} holds code {code:g}, expected {index}")


def transfer(codes, volts):
    """Endpoint LSB, DNL and INL in LSB"""
    check_codes(codes)
    if len(volts) != CODES:
        raise SweepError(f"{len(volts)} output values for {CODES} codes")
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    if not lsb > 0:
        raise SweepError(f"full scale {volts[-1] - volts[0]:g} V is not positive")
    dnl = [(volts[code + 1] - volts[code]) / lsb - 1 for code in range(CODES - 1)]
    inl = [(volts[code] - volts[0]) / lsb - code for code in range(CODES)]
    return lsb, dnl, inl


def operating_limit(codes, volts, bound):
    """Highest code N whose endpoint INL over codes 0 to N, against the line through 0 and N, is within bound"""
    check_codes(codes)
    if len(volts) != CODES:
        raise SweepError(f"{len(volts)} output values for {CODES} codes")
    for top in range(CODES - 1, 0, -1):
        lsb = (volts[top] - volts[0]) / top
        if lsb > 0 and all(abs((volts[code] - volts[0]) / lsb - code) <= bound for code in range(top + 1)):
            return top
    raise SweepError(f"no code range from 0 holds INL within {bound:g} LSB")


def worst(values):
    """Largest magnitude and its index"""
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return abs(values[index]), index


def figures(data, iref, vref):
    lsb, dnl, inl = transfer(data["code"], data["vout"])
    dnl_worst, dnl_code = worst(dnl)
    inl_worst, inl_code = worst(inl)
    rfb = sum(data["vrfb"]) / len(data["vrfb"]) / iref
    full_scale = data["vout"][-1] - data["vout"][0]
    gain_error = full_scale / ((CODES - 1) / CODES * iref * rfb) - 1
    branches = [f"vx{bit}" for bit in range(BITS)] + ["vxt"]
    spread = max(max(data[name][code] for name in branches) - min(data[name][code] for name in branches)
                 for code in range(CODES))
    shift = 0.0
    for bit in range(BITS):
        steered = [data[f"vx{bit}"][code] for code in range(CODES) if code >> bit & 1]
        dumped = [data[f"vx{bit}"][code] for code in range(CODES) if not code >> bit & 1]
        shift = max(shift, abs(sum(steered) / len(steered) - sum(dumped) / len(dumped)))
    sum_dump = max(abs(dump - total) for dump, total in zip(data["vdump"], data["vsum"]))
    # VDD - V(IREF) at the DAC's IREF pin, what the reference current source has left across it
    headroom = min(data["vhead"])
    return {
        "lsb_mv": lsb * 1e3,
        "offset_mv": (data["vout"][0] - vref) * 1e3,
        "dnl_lsb": dnl_worst,
        "dnl_code": dnl_code,
        "inl_lsb": inl_worst,
        "inl_code": inl_code,
        "gain_error_pct": abs(gain_error) * 100,
        "rfb_kohm": rfb * 1e-3,
        "x_spread_mv": spread * 1e3,
        "x_shift_mv": shift * 1e3,
        "sum_dump_mv": sum_dump * 1e3,
        "iref_headroom_v": headroom,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    iref = float(os.environ.get("SIGNOFF_IREF", "8e-6"))
    vref = float(os.environ.get("SIGNOFF_VREF", "0.4"))
    print(f"linearity: reading {folder / 'linearity.txt'}")
    try:
        data = read_sweep(folder / "linearity.txt")
        results = figures(data, iref, vref)
    except (OSError, SweepError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
