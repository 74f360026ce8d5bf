"""Tracking run tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_script():
    spec = importlib.util.spec_from_file_location("tracking", ROOT / "scripts" / "tracking.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def log(lsb_fixed=None, skip=None):
    """signoff sim output of nine runs, with a fixed-IREF LSB that falls by 2300 ppm/K from 27 C"""
    lines = []
    for corner, scale in (("res_typ", 1.0), ("res_bcs", 0.75), ("res_wcs", 1.25)):
        for temp in (0, 27, 70):
            if (corner, temp) == skip:
                continue
            fixed = lsb_fixed or 2.0 * scale * (1 - 2300e-6 * (temp - 27))
            lines.append(f"tracking {corner} temp={float(temp)}: lsb_mv=2, lsb_fixed_mv={fixed:.6g}, "
                         f"offset_mv=0.49, iref_ua={8 / scale:.5g}, rbias_kohm=64, rfb_kohm=64, lsb_ideal_mv=2")
    return "\n".join(lines + ["Not a sign-off. Configured netlists; runs in build/tracking/spec"]) + "\n"


def test_nine_runs_give_both_tables():
    print("tables of nine runs")
    script = load_script()
    found = script.results(log())
    assert len(found) == 9
    text = script.report(found)
    assert "wcs  70" in text
    coefficients = [line.split() for line in text.splitlines() if line.split()[:1] in (["typ"], ["bcs"], ["wcs"])
                    and len(line.split()) == 3]
    assert [row[0] for row in coefficients] == ["typ", "bcs", "wcs"]
    for _, fixed, tracking in coefficients:
        # (1 - 2300e-6 x 43) against (1 + 2300e-6 x 27), over their mean and 70 K
        assert float(fixed) == pytest.approx(-2300 / (1 - 2300e-6 * 8), abs=2)
        assert float(tracking) == 0


def test_coefficient_sign_and_size():
    script = load_script()
    assert script.coefficient(2.0, 2.0 * (1 + 70e-4), 70) == pytest.approx(100 / (1 + 35e-4), rel=1e-6)
    assert script.coefficient(2.0, 1.9, 70) < 0


def test_missing_run_fails():
    print("a run left out")
    script = load_script()
    with pytest.raises(script.TrackingError, match="res_bcs at 70 C"):
        script.results(log(skip=("res_bcs", 70)))


def test_run_with_a_reason_fails():
    script = load_script()
    text = log().replace("tracking res_wcs temp=0.0: lsb_mv=2,", "tracking res_wcs temp=0.0: timed out;", 1)
    with pytest.raises(script.TrackingError, match="res_wcs at 0 C"):
        script.results(text)


def test_unparsed_figure_fails():
    script = load_script()
    text = log().replace("offset_mv=0.49", "offset_mv=nan", 1)
    with pytest.raises(script.TrackingError):
        script.results(text)


def test_command_runs_every_corner_and_temperature():
    script = load_script()
    line = script.command(2)
    assert line[line.index("--corner") + 1] == "res_typ,res_bcs,res_wcs"
    assert line[line.index("--at") + 1] == "temp=0,27,70"
    assert line[line.index("-j") + 1] == "2"
