"""Replica noise referred to OUT"""

import math
import os
import sys
from pathlib import Path

from measure.noise import NoiseError, block_share, read_totals

INPUT_TOTAL = "inoise_total"
# The gain from the IREF current to VG may vary this much over the band, in percent
FLAT_PCT = 10.0


def gain_spread(path):
    """Spread of the gain from a current into IREF to VG over the band, in percent of its least value,
    from the output and input noise spectra that the deck writes"""
    gains = []
    for line in Path(path).read_text().splitlines()[1:]:
        fields = [float(field) for field in line.split()]
        if len(fields) != 4 or fields[3] <= 0:
            raise NoiseError(f"{path}: {line.strip()!r} is not a frequency with two spectra")
        gains.append(fields[1] / fields[3])
    if not gains:
        raise NoiseError(f"{path} holds no spectrum")
    return (max(gains) / min(gains) - 1) * 100


def figures(totals, rfb_ohm, spread_pct):
    """The replica's drain-current noise, and that current through R_fb / 2.

    A current into the IREF node moves VG just as a change of the replica's own drain current does,
    so the replica's drain-current noise is its share of the VG noise referred to the IREF current
    (ngspice's input noise). ngspice's input noise of single OSDI generators is not usable, so the
    replica's share is taken from the output generators, which the gain's flatness over the band
    makes exact. At code 128 half of a ladder with the replica's aspect ratio carries that current
    into R_fb, so OUT sees R_fb / 2 times it.
    """
    if not (math.isfinite(rfb_ohm) and rfb_ohm > 0):
        raise NoiseError(f"the feedback resistor is {rfb_ohm} Ohm")
    if spread_pct > FLAT_PCT:
        raise NoiseError(f"the gain from IREF to VG varies by {spread_pct:.3g} % over the band, more than {FLAT_PCT:g} %")
    share, _ = block_share(totals, "xreplica", path="")
    if INPUT_TOTAL not in totals:
        raise NoiseError(f"no {INPUT_TOTAL} in the noise totals")
    current = math.sqrt(share / 100) * totals[INPUT_TOTAL]
    return {
        "current_parms": current * 1e12,
        "share_pct": share,
        "gain_spread_pct": spread_pct,
        "noise_uvrms": current * rfb_ohm / 2 * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rfb = read_totals(folder / "replica_op.txt")["rfb_kohm"] * 1e3
        results = figures(read_totals(folder / "noise_totals.txt"), rfb, gain_spread(folder / "replica_spectrum.txt"))
    except (OSError, KeyError, NoiseError) as error:
        print(f"replica: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
