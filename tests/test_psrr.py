"""Supply rejection measurement tests"""

import math

import pytest

from measure import psrr, psrr_paths
from measure.psrr import PsrrError, figures

FREQUENCIES = [10 ** (decade / 4) for decade in range(0, 29)]


def write_sweeps(path, gains, frequencies=FREQUENCIES):
    """One wrdata sweep a gain function, as benches/psrr.sp appends them"""
    lines = []
    for gain in gains:
        for frequency in frequencies:
            value = gain(frequency)
            lines.append(f"{frequency:.6e} {value.real:.6e} {value.imag:.6e}")
    path.write_text("\n".join(lines) + "\n")


def first_order(dc, pole):
    """A rejection that falls from its DC gain above a pole"""
    return lambda frequency: dc / complex(1, -frequency / pole)


@pytest.fixture
def sweeps(tmp_path):
    vdd, vss = tmp_path / "psrr_vdd.txt", tmp_path / "psrr_vss.txt"
    write_sweeps(vdd, [first_order(1e-4, 1e3), first_order(3e-3, 3e4), first_order(6e-3, 2e4)])
    write_sweeps(vss, [first_order(3e-4, 1e3), first_order(1e-2, 3e4), first_order(2e-2, 2e4)])
    return vdd, vss


def test_worst_code_and_points(sweeps):
    found = dict(figures(*sweeps))
    print(f"psrr_db {found['psrr_db']:.3f} at code {found['psrr_code']}")
    assert found["psrr_code"] == 255
    worst = -20 * math.log10(abs(first_order(6e-3, 2e4)(1)))
    assert found["psrr_db"] == pytest.approx(worst, abs=1e-3)
    at_100k = -20 * math.log10(abs(first_order(6e-3, 2e4)(1e5)))
    assert found["psrr_100k_db"] == pytest.approx(at_100k, abs=1e-3)
    assert found["psrr_dc_db"] == pytest.approx(-20 * math.log10(6e-3), abs=1e-3)
    assert found["psrr_code0_dc_db"] == pytest.approx(80, abs=1e-3)
    assert found["psrr_vss_db"] < found["psrr_db"]


def test_missing_code_fails(tmp_path, sweeps):
    vdd, vss = sweeps
    write_sweeps(vdd, [first_order(1e-4, 1e3), first_order(3e-3, 3e4)])
    with pytest.raises(PsrrError, match="2 sweeps, expected 3"):
        figures(vdd, vss)


def test_short_band_fails(sweeps):
    vdd, vss = sweeps
    write_sweeps(vdd, [first_order(1e-4, 1e3)] * 3, [frequency for frequency in FREQUENCIES if frequency < 5e4])
    with pytest.raises(PsrrError, match="spans"):
        figures(vdd, vss)


def test_garbled_line_fails(sweeps):
    vdd, vss = sweeps
    vdd.write_text(vdd.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(PsrrError):
        figures(vdd, vss)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert psrr.main() == 1
    assert "psrr" in capsys.readouterr().err


def test_paths_add_up(tmp_path):
    paths = {"bias": 4e-3, "drivers": 1e-6, "dump": -3e-3, "ota": 2e-3, "reference": 1e-5}
    for path, gain in paths.items():
        write_sweeps(tmp_path / f"psrr_path_{path}", [first_order(gain, 1e4)] * 3)
    write_sweeps(tmp_path / "psrr_path_whole", [first_order(sum(paths.values()), 1e4)] * 3)
    found = {(code, point, path): (decibels, share)
             for code, point, path, decibels, share in psrr_paths.shares(tmp_path)}
    total = sum(abs(gain) for gain in paths.values())
    print(f"bias share {found[(255, '100k', 'bias')][1]:.2f} %")
    assert found[(255, "100k", "bias")][1] == pytest.approx(100 * 4e-3 / total, rel=1e-4)
    assert found[(0, "dc", "sum")][0] == pytest.approx(found[(0, "dc", "whole")][0], abs=1e-3)
