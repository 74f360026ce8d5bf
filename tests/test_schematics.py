"""Schematic and netlist tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATED = ["replica", "core", "drivers"]
LENGTH_MAX = 10e-6
FINGER_MAX = 10e-6
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([munp]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def devices(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist"
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            yield fields[0], parameters


@pytest.mark.parametrize("cell", ["replica", "bias", "drivers", "core", "dump", "ota"])
def test_devices_within_model_range(cell):
    found = 0
    for name, parameters in devices(cell):
        found += 1
        length = number(parameters["l"])
        finger = number(parameters["w"]) / int(parameters.get("ng", "1"))
        print(f"{cell} {name}: l {length * 1e6:g} um, finger {finger * 1e6:g} um")
        assert length <= LENGTH_MAX * 1.0001, f"{cell} {name}: l {length * 1e6:g} um"
        assert finger <= FINGER_MAX * 1.0001, f"{cell} {name}: finger {finger * 1e6:g} um"
    assert found, f"{cell} has no sg13_lv device"


def test_range_check_reads_sizes():
    assert number("9u") == pytest.approx(9e-6)
    assert number("0.13u") == pytest.approx(0.13e-6)
    with pytest.raises(ValueError):
        number("9 um")


def test_committed_schematics_match_the_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "generate.py"), str(tmp_path)], check=True)

    # bias, dump, ota and feedback are drawn by hand, so the generator must not write them
    written = sorted(path.stem for path in tmp_path.glob("*.sch"))
    assert written == sorted(GENERATED), f"generator wrote {written}, expected {sorted(GENERATED)}"

    for cell in GENERATED:
        print(f"comparing xschem/{cell}.sch with the generator's output")
        text = (tmp_path / f"{cell}.sch").read_text()
        committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
        assert text == committed, f"xschem/{cell}.sch differs from its generator's output"
