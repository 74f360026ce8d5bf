"""Tests of the varicap and bent-resistor step of the extraction"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "varicaps.py"

SCHEMATIC = """* two-level schematic
.subckt top VDD VSS IREF
xbias VDD VSS IREF bias
.ends top
.subckt bias VDD VSS IREF
XRZ IREF CZ VSS rppd w=0.5u l=10.57u m=1 b=15
XCZ1 CZ VSS CZ VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10
XM1 VDD IREF CZ VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends bias
"""

EXTRACTED = """* flat extraction without the varicap
.subckt top VDD VSS IREF
X0 IREF xbias_CZ VSS rppd w=0.5u l=187u
X1 VDD IREF xbias_CZ VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.1p pd=1u as=0.1p ps=1u
C0 xbias_CZ VSS 1e-15
.ends
"""


def run(tmp_path, schematic=SCHEMATIC, extracted=EXTRACTED, cell="top"):
    (tmp_path / "schematic.spice").write_text(schematic)
    (tmp_path / "extracted.spice").write_text(extracted)
    result = subprocess.run([sys.executable, str(SCRIPT), cell, str(tmp_path / "schematic.spice"),
                             str(tmp_path / "extracted.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_varicap_lands_on_the_flat_net(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert "Xxbias_XCZ1 xbias_CZ VSS xbias_CZ VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10" in lines
    assert lines.index("Xxbias_XCZ1 xbias_CZ VSS xbias_CZ VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10") < lines.index(".ends")


def test_bent_resistor_takes_its_schematic_size(tmp_path):
    assert run(tmp_path).returncode == 0
    text = (tmp_path / "out.spice").read_text()
    assert "X0 IREF xbias_CZ VSS rppd w=0.5u l=10.57u m=1 b=15" in text
    assert "l=187u" not in text


def test_device_of_the_cell_itself_keeps_its_nets(tmp_path):
    schematic = SCHEMATIC.replace("xbias VDD VSS IREF bias", "XCZ0 IREF VSS IREF VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10\nxbias VDD VSS IREF bias")
    assert run(tmp_path, schematic=schematic).returncode == 0
    assert "XCZ0 IREF VSS IREF VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10" in (tmp_path / "out.spice").read_text()


def test_copies_of_a_cell_keep_their_own_nets(tmp_path):
    schematic = SCHEMATIC.replace(".subckt top VDD VSS IREF", ".subckt tile VDD VSS IREF_A IREF_B\n"
                                  "xa VDD VSS IREF_A top\nxb VDD VSS IREF_B top\n.ends tile\n.subckt top VDD VSS IREF")
    extracted = """* flat extraction of two copies without the varicap
.subckt tile VDD VSS IREF_A IREF_B
X0 IREF_A xa_xbias_CZ VSS rppd w=0.5u l=187u
X1 IREF_B xb_xbias_CZ VSS rppd w=0.5u l=187u
.ends
"""
    assert run(tmp_path, schematic=schematic, extracted=extracted, cell="tile").returncode == 0
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert "Xxa_xbias_XCZ1 xa_xbias_CZ VSS xa_xbias_CZ VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10" in lines
    assert "Xxb_xbias_XCZ1 xb_xbias_CZ VSS xb_xbias_CZ VSS sg13_hv_svaricap w=9.74u l=0.8u Nx=10" in lines
    assert "X1 IREF_B xb_xbias_CZ VSS rppd w=0.5u l=10.57u m=1 b=15" in lines


def test_missing_net_fails(tmp_path):
    straight = SCHEMATIC.replace("b=15", "b=0")
    result = run(tmp_path, schematic=straight, extracted=EXTRACTED.replace("xbias_CZ", "net_7"))
    assert result.returncode != 0
    assert "the extraction has no net xbias_CZ" in result.stderr


def test_missing_bent_resistor_fails(tmp_path):
    result = run(tmp_path, extracted=EXTRACTED.replace("X0 IREF xbias_CZ VSS rppd w=0.5u l=187u\n", ""))
    assert result.returncode != 0
    assert "no resistor for the bent rppd" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = run(tmp_path, cell="nocell")
    assert result.returncode != 0
    assert "has no subcircuit nocell" in result.stderr
