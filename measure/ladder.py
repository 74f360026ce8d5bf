"""Division accuracy of the core from a 256-code current sweep"""

import os
import sys
from pathlib import Path

from measure.linearity import SweepError, read_records, transfer, worst

COLUMNS = ["code", "isum", "idump", "igate"]
BRANCHES = 9


def figures(data):
    lsb, dnl, inl = transfer(data["code"], data["isum"])
    dnl_worst, dnl_code = worst(dnl)
    inl_worst, inl_code = worst(inl)
    total = [steered + dumped for steered, dumped in zip(data["isum"], data["idump"])]
    return {
        "dnl_lsb": dnl_worst,
        "dnl_code": dnl_code,
        "inl_lsb": inl_worst,
        "inl_code": inl_code,
        "lsb_na": lsb * 1e9,
        "total_spread_pct": (max(total) - min(total)) / (sum(total) / len(total)) * 100,
        "gate_na_per_branch": data["igate"][-1] / BRANCHES * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"ladder: reading {folder / 'ladder.txt'}")
    try:
        data = read_records(folder / "ladder.txt", "kirtrim ladder sweep", COLUMNS)
        results = figures(data)
    except (OSError, SweepError) as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
