"""Reference and supply recovery measurement tests"""

import math
from pathlib import Path

import pytest

from measure import refon
from measure.refon import figures
from measure.waveform import WaveformError

CASES = Path(__file__).resolve().parent / "cases" / "refon"

LSB = 2e-3
FINAL = 0.656
IDLE = 0.41
GAP = 0.43
DIP = 0.03
LEVELS = {"lsb": LSB, "vref_level": 0.4, "supply_level": 1.2, "dip_level": 0.8}
EVENTS = {"reference_on": 40e-6, "reference_off": 190e-6, "reference_restored": 201e-6,
          "dip_start": 351e-6, "supply_back": 353.5e-6, "run_end": 503.5e-6}


def rows(tau_on=2e-6, tau_restored=2e-6, tau_dip=2e-6, final=FINAL, step=50e-9, end_slope=0.0, idle_slope=0.0):
    """Exponential recoveries to final from each event, with the reference and supply of the events"""
    result = []
    count = round(EVENTS["run_end"] / step)
    for index in range(count + 1):
        time = EVENTS["run_end"] if index == count else index * step
        if time < EVENTS["reference_on"]:
            out, idd, level = IDLE + idle_slope * (time - EVENTS["reference_on"]), 3e-6, 0.0
        elif time < EVENTS["reference_off"]:
            out, idd, level = final - (final - IDLE) * math.exp(-(time - EVENTS["reference_on"]) / tau_on), 50e-6, 1.0
        elif time < EVENTS["reference_restored"]:
            out, idd, level = GAP, 5e-6, 0.0
        elif time < EVENTS["dip_start"]:
            elapsed = time - EVENTS["reference_restored"]
            out, idd, level = final - (final - GAP) * math.exp(-elapsed / tau_restored), 50e-6, 1.0
        elif time < EVENTS["supply_back"]:
            out, idd, level = final - DIP, 40e-6, 1.0
        else:
            out, idd, level = final - DIP * math.exp(-(time - EVENTS["supply_back"]) / tau_dip), 50e-6, 1.0
        out += end_slope * max(time - EVENTS["supply_back"], 0.0)
        vdd = LEVELS["dip_level"] if EVENTS["dip_start"] <= time < EVENTS["supply_back"] else LEVELS["supply_level"]
        result.append([time, out, idd, vdd, level, 0.2])
    return result


def expected(tau, deviation):
    """Time for an exponential from deviation to enter the 0.5 LSB band"""
    return tau * math.log(deviation / (0.5 * LSB))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = refon.main()
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return status, printed, captured.err


def test_typed_case_gives_its_figures(monkeypatch, capsys):
    status, printed, _ = run_main(CASES / "known", monkeypatch, capsys)
    assert status == 0
    # straight segments, so each band entry is exact: 52 - 1 / 19.636, 221 - 1 / 10.842, 356.5 - 1 / 12
    assert printed["refon_on_us"] == pytest.approx(11.949, abs=1e-3)
    assert printed["refon_restored_us"] == pytest.approx(19.908, abs=1e-3)
    assert printed["refon_dip_us"] == pytest.approx(2.9167, abs=1e-3)
    assert printed["refon_us"] == printed["refon_restored_us"]
    assert printed["out_idle_v"] == pytest.approx(0.416)
    assert printed["idd_idle_ua"] == pytest.approx(3.0)
    assert printed["out_gap_v"] == pytest.approx(0.430)
    assert printed["idd_gap_ua"] == pytest.approx(5.0)
    assert printed["vdd_dip_v"] == pytest.approx(0.8)
    assert printed["dip_excursion_mv"] == pytest.approx(36.0)
    assert printed["final_offset_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert printed["out_idle_drift_mv"] == 0


def test_exponential_recoveries():
    results, worst = figures(rows(tau_on=3e-6, tau_restored=2e-6, tau_dip=1e-6), LEVELS, EVENTS)
    assert results["refon_on_us"] == pytest.approx(expected(3e-6, FINAL - IDLE) * 1e6, rel=0.01)
    assert results["refon_restored_us"] == pytest.approx(expected(2e-6, FINAL - GAP) * 1e6, rel=0.01)
    assert results["refon_dip_us"] == pytest.approx(expected(1e-6, DIP) * 1e6, rel=0.01)
    assert worst == "on"
    assert results["idd_idle_ua"] == pytest.approx(3.0)
    assert results["out_final_v"] == pytest.approx(FINAL, abs=1e-6)


@pytest.mark.parametrize("slope", [2e3, -2e3])
def test_idle_drift_keeps_its_sign(slope):
    # 2 mV/us over the 5 us idle window
    results, _ = figures(rows(idle_slope=slope), LEVELS, EVENTS)
    assert results["out_idle_drift_mv"] == pytest.approx(10.0 * slope / 2e3, rel=1e-6)
    assert results["out_idle_v"] == pytest.approx(IDLE - 2.5 * slope * 1e-6, rel=1e-6)


@pytest.mark.parametrize("slow", ["on", "restored", "dip"])
def test_slowest_recovery_wins_in_any_order(slow):
    taus = {name: 1e-6 for name in ("on", "restored", "dip")}
    taus[slow] = 8e-6
    results, worst = figures(rows(taus["on"], taus["restored"], taus["dip"]), LEVELS, EVENTS)
    assert worst == slow
    assert results["refon_us"] == results[f"refon_{slow}_us"]
    assert results["refon_us"] > 15


def test_recovery_that_does_not_settle_before_the_dip_fails():
    with pytest.raises(WaveformError, match="recovery restored from 201 us does not settle"):
        figures(rows(tau_restored=40e-6), LEVELS, EVENTS)


def test_output_parked_at_vref_fails():
    # a bias that never starts leaves every level at VREF
    with pytest.raises(WaveformError, match="from code 128"):
        figures(rows(final=0.4), LEVELS, EVENTS)


def test_output_still_moving_at_the_end_fails():
    with pytest.raises(WaveformError, match="holds no level there"):
        figures(rows(end_slope=100.0), LEVELS, EVENTS)


def test_reference_that_never_goes_away_fails():
    waveform = rows()
    for row in waveform:
        row[4] = 1.0
    with pytest.raises(WaveformError, match="must be absent"):
        figures(waveform, LEVELS, EVENTS)


def test_supply_without_its_dip_fails():
    waveform = rows()
    for row in waveform:
        row[3] = LEVELS["supply_level"]
    with pytest.raises(WaveformError, match="VDD dips to 1.2 V, not 0.8 V"):
        figures(waveform, LEVELS, EVENTS)


@pytest.mark.parametrize("case, message", [
    ("garbled", "could not convert"),
    ("cut", "4 fields, expected 10"),
    ("no_lsb", "no lsb"),
])
def test_broken_records_fail(case, message, monkeypatch, capsys):
    status, printed, error = run_main(CASES / case, monkeypatch, capsys)
    assert status == 1
    assert message in error
    assert "refon_us" not in printed


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    status, printed, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "refon_reference.txt" in error
    assert not printed
