"""Finger joining tests"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge import NetlistError, merge  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
HEADER = [".subckt cell A B G VSS"]
FINGER = "sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=8u pre_layout=0"


def devices(text):
    return [line.split() for line in text if "sg13_lv" in line]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_join_with_their_areas():
    lines = HEADER + [f"X0 A G B VSS {FINGER}", f"X1 B G A VSS {FINGER}", f"X2 A G B VSS {FINGER}",
                      "Cw0 A VSS 1e-16", ".ends cell"]
    text, before, after = merge(lines)
    assert (before, after) == (3, 1)
    (joined,) = devices(text)
    assert joined[:6] == ["X0", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    values = parameters(joined)
    # X1 is turned, so its drain side (0.2p) goes to the group's source
    assert values["ad"] == "0.7p" and values["as"] == "0.8p"
    assert values["pd"] == "5.4u" and values["ps"] == "6.6u"
    assert values["w"] == "3u" and values["ng"] == "3" and values["l"] == "8u"
    assert text[-2:] == ["Cw0 A VSS 1e-16", ".ends cell"]


def test_unequal_fingers_stay_apart():
    lines = HEADER + [f"X0 A G B VSS {FINGER}",
                      f"X1 A G B VSS {FINGER.replace('l=8u', 'l=9u')}",
                      f"X2 A G B VSS {FINGER.replace('w=1u', 'w=2u')}",
                      f"X3 A VSS B VSS {FINGER}",
                      f"X4 A G B VSS {FINGER.replace('nmos', 'pmos')}", ".ends cell"]
    text, before, after = merge(lines)
    assert (before, after) == (5, 5)


def test_multi_finger_devices_add_their_fingers():
    lines = HEADER + [f"X0 A G B VSS {FINGER.replace('w=1u', 'w=4u')} ng=4", f"X1 A G B VSS {FINGER}"]
    text, _, after = merge(lines)
    assert after == 1
    values = parameters(devices(text)[0])
    assert values["w"] == "5u" and values["ng"] == "5"


@pytest.mark.parametrize("line", [
    "X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1x l=8u",
    "X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u ps=2.6u w=1u l=8u",
    "X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=8u broken",
    "+ w=1u",
])
def test_garbled_lines_fail(line):
    with pytest.raises(NetlistError):
        merge(HEADER + [line])


def test_empty_netlist_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A\n.ends cell\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no MOS device" in result.stderr


def test_passive_netlist_passes_through(tmp_path):
    # the feedback leaf has resistors and a capacitor and no MOS
    source = tmp_path / "feedback.spice"
    lines = [".subckt feedback OUT SUM VSS", "X0 VSS VSS VSS rhigh l=45.05u w=2u b=0",
             "X1 SUM mid VSS rhigh l=45.05u w=2u b=0", "X3 OUT SUM cap_cmim l=12u w=12u",
             "Cw0 OUT SUM 1.0939e-15", ".ends feedback"]
    source.write_text("\n".join(lines) + "\n")
    merged = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(source), str(merged)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert merged.read_text().splitlines()[1:] == lines
