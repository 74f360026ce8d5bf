"""Bias extraction tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from bias_extract import with_schematic  # noqa: E402
from merge import NetlistError, merge  # noqa: E402

SCHEMATIC = [".subckt cell IN CZ G VSS",
             "XRZ IN CZ VSS rppd w=0.5u l=10.57u m=1 b=15",
             "XCZ1 CZ VSS CZ VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10",
             "XM1 CZ G VSS VSS sg13_lv_pmos w=4u l=4u ng=1 m=1",
             ".ends"]
MAGIC = [".subckt flat",
         "X0 CZ G VSS VSS sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=4u",
         "X1 a_3_4# a_3_4# VSS VSS sg13_lv_pmos ad=44p pd=81u as=0.1p ps=1.3u w=0.16u l=0.17u",
         "X2 CZ IN VSS rppd l=0.18682m w=0.5u",
         "C0 CZ VSS 2f",
         "C1 a_3_4# CZ 1f",
         ".ends"]


def test_schematic_gives_the_varicaps_and_the_bends():
    lines, dropped, loose = with_schematic(MAGIC, SCHEMATIC)
    assert (dropped, loose) == (1, 1)
    assert lines[0] == ".subckt cell IN CZ G VSS"
    assert "X2 CZ IN VSS rppd w=0.5u l=10.57u m=1 b=15" in lines
    assert "XCZ1 CZ VSS CZ VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10" in lines
    assert "C0 CZ VSS 2f" in lines and not any("a_3_4#" in line for line in lines)
    _, before, after = merge(lines)
    assert (before, after) == (1, 1)


def test_a_resistor_that_the_schematic_lacks_fails():
    with pytest.raises(NetlistError):
        with_schematic([line.replace("X2 CZ IN", "X2 CZ G") for line in MAGIC], SCHEMATIC)
