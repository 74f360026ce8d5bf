"""Skew between the driver bits"""

import os
import re
import sys
from pathlib import Path

BITS = range(7, -1, -1)
OUTPUTS = [f"dp{bit}" for bit in BITS] + [f"dn{bit}" for bit in BITS]


class DriversError(ValueError):
    pass


def read(path):
    """Columns of a wrdata file with one time column and vector names"""
    lines = path.read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0].split()]
    if names[0] != "time" or any(output not in names for output in OUTPUTS + ["vdd", "dstep"]):
        raise DriversError(f"{path} holds {names}, not the drivers' outputs")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if line.strip():
            for name, value in zip(names, line.split()):
                columns[name].append(float(value))
    return columns


def crossings(time, values, level):
    """Times at which values pass level, each with its direction (+1 rising, -1 falling)"""
    found = []
    for index in range(1, len(values)):
        low, high = values[index - 1] - level, values[index] - level
        if low < 0 <= high or low >= 0 > high:
            share = low / (low - high)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), 1 if high >= 0 else -1))
    return found


def figures(data):
    """Skew between the bits for each edge of the inputs; an output that misses an edge fails"""
    time, half = data["time"], data["vdd"][-1] / 2
    steps = crossings(time, data["dstep"], half)
    if [direction for _, direction in steps] != [1, -1]:
        raise DriversError(f"the input stepped {len(steps)} times, not up once and down once")
    edges = {}
    for output in OUTPUTS:
        found = crossings(time, data[output], half)
        if len(found) != 2:
            raise DriversError(f"{output} crossed VDD/2 {len(found)} times, not twice")
        for (moment, _), (step, direction) in zip(found, steps):
            edges.setdefault(direction, {})[output] = moment - step
    results = {}
    skew, spread, delay = 0.0, 0.0, 0.0
    for direction, moments in edges.items():
        for prefix in ("dp", "dn"):
            values = [moments[f"{prefix}{bit}"] for bit in BITS]
            skew = max(skew, max(values) - min(values))
        spread = max(spread, max(moments.values()) - min(moments.values()))
        delay = max(delay, max(moments.values()))
    results["skew_ns"] = skew * 1e9
    results["spread_ns"] = spread * 1e9
    results["delay_ns"] = delay * 1e9
    return results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(read(folder / "drivers.txt"))
    except (OSError, DriversError) as error:
        print(f"drivers: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
