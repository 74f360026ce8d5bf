"""Phase margins from closed-loop responses at every code"""

import cmath
import math
import os
import sys
from pathlib import Path

CODES = 256


class StabilityError(ValueError):
    pass


def read_sweeps(path):
    """AC sweeps appended by wrdata, one per code: frequency, real, imaginary"""
    sweeps = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise StabilityError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            frequency, real, imaginary = (float(field) for field in fields)
        except ValueError as error:
            raise StabilityError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise StabilityError(f"{path}:{number}: value not finite")
        if not sweeps or frequency <= sweeps[-1][-1][0]:
            sweeps.append([])
        sweeps[-1].append((frequency, complex(real, imaginary)))
    return sweeps


def loop_gain(closed):
    """L from a unity-feedback closed-loop response G = L / (1 + L)"""
    return [(frequency, gain / (1 - gain) if gain != 1 else complex("inf"))
            for frequency, gain in closed]


def normalised(response):
    """Closed-loop response scaled to 1 at its lowest frequency"""
    reference = response[0][1]
    if abs(reference) == 0:
        raise StabilityError("response is zero at the lowest frequency")
    return [(frequency, value / reference) for frequency, value in response]


def phase_margin(loop):
    """Phase margin in degrees at the first unity crossing of |L|, within -180 to 180"""
    loop = [(frequency, value) for frequency, value in loop if cmath.isfinite(value)]
    if len(loop) < 2:
        raise StabilityError("loop gain has fewer than two finite points")
    if abs(loop[0][1]) <= 1:
        raise StabilityError(f"loop gain {abs(loop[0][1]):.3g} at {loop[0][0]:g} Hz is below 1")
    for (f1, l1), (f2, l2) in zip(loop, loop[1:]):
        if abs(l1) > 1 >= abs(l2):
            fraction = math.log(abs(l1)) / (math.log(abs(l1)) - math.log(abs(l2)))
            first = cmath.phase(l1)
            step = cmath.phase(l2) - first
            step -= 2 * math.pi * round(step / (2 * math.pi))
            margin = 180 + math.degrees(first + fraction * step)
            crossing = math.exp(math.log(f1) + fraction * (math.log(f2) - math.log(f1)))
            return (margin + 180) % 360 - 180, crossing
    raise StabilityError(f"loop gain stays above 1 up to {loop[-1][0]:g} Hz")


def margins(sweeps, transform):
    """Phase margin and crossing of each code"""
    if len(sweeps) != CODES:
        raise StabilityError(f"{len(sweeps)} sweeps, expected {CODES}")
    return [phase_margin(transform(sweep)) for sweep in sweeps]


def dc_gain(sweeps):
    """Lowest loop gain at the lowest frequency, in dB, and its code"""
    gains = [20 * math.log10(abs(loop_gain(sweep[:1])[0][1])) for sweep in sweeps]
    code = min(range(len(gains)), key=lambda index: gains[index])
    return gains[code], code


def top_gain(sweeps):
    """Loop gain at the lowest frequency of the top code, in dB"""
    if len(sweeps) != CODES:
        raise StabilityError(f"{len(sweeps)} sweeps, expected {CODES}")
    return 20 * math.log10(abs(loop_gain(sweeps[-1][:1])[0][1]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    loops = {
        "ota": loop_gain,
        "dump": loop_gain,
        "vg": lambda sweep: loop_gain(normalised(sweep)),
    }
    worst = {}
    gain = top = None
    try:
        for name, transform in loops.items():
            path = folder / f"stability_{name}.txt"
            print(f"stability: reading {path}")
            sweeps = read_sweeps(path)
            results = margins(sweeps, transform)
            code = min(range(CODES), key=lambda index: results[index][0])
            worst[name] = (results[code][0], code, results[code][1])
            if name == "ota":
                gain = dc_gain(sweeps)
                top = top_gain(sweeps)
    except (OSError, StabilityError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, (margin, code, crossing) in worst.items():
        print(f"pm_{name}_deg = {margin:.4g}")
        print(f"pm_{name}_code = {code}")
        print(f"ugf_{name}_khz = {crossing * 1e-3:.4g}")
    print(f"ota_gain_db = {gain[0]:.4g}")
    print(f"ota_gain_code = {gain[1]}")
    print(f"ota_gain_top_db = {top:.4g}")
    margin, code, _ = min(worst.values())
    print(f"pm_deg = {margin:.4g}")
    print(f"pm_worst_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
