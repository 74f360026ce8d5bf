"""IREF pin check of the transient benches"""

from pathlib import Path

import pytest

from measure import refpin
from measure.refpin import check, over_vdd
from measure.waveform import WaveformError

CASES = Path(__file__).resolve().parent / "cases" / "refpin"


def test_pin_below_the_supply_passes():
    difference, time = check(CASES / "below.txt", "startup")
    assert (difference, time) == (0.0, 0.0)


def test_ideal_source_fails_at_the_start_of_the_ramp():
    with pytest.raises(WaveformError, match=r"startup: V\(IREF\) is 3500 mV above V\(VDD\) at 0 us"):
        check(CASES / "ideal_source.txt", "startup")


def test_pin_above_the_dipped_supply_fails_with_its_time():
    with pytest.raises(WaveformError, match=r"60 mV above V\(VDD\) at 51 us"):
        check(CASES / "dip.txt", "refon")


def test_pin_just_within_the_limit_passes():
    difference, time = check(CASES / "within.txt", "refon")
    assert difference == pytest.approx(0.040)
    assert time == pytest.approx(51e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_highest_difference_wins_in_either_order(order):
    times = [0.0, 1e-6, 2e-6][::order]
    iref = [0.50, 0.70, 0.45][::order]
    vdd = [0.48, 0.60, 0.50][::order]
    assert over_vdd(times, iref, vdd) == (pytest.approx(0.10), 1e-6)


def test_missing_supply_column_fails():
    with pytest.raises(WaveformError, match="expected 4"):
        check(CASES / "no_supply.txt", "settling")


def test_missing_record_fails(tmp_path):
    with pytest.raises(WaveformError, match="no record of the IREF pin"):
        check(tmp_path / refpin.RECORD, "startup")


def test_unequal_lengths_fail():
    with pytest.raises(WaveformError, match="3 times for 2 IREF"):
        over_vdd([0, 1, 2], [0.4, 0.4], [1.2, 1.2, 1.2])


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / refpin.RECORD).write_text((CASES / "within.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert refpin.main(["refon"]) == 0
    assert "iref_over_vdd_mv = 40\n" in capsys.readouterr().out


def test_main_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert refpin.main(["startup"]) == 1
