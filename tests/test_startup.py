"""Start-up measurement tests"""

import math

import pytest

from measure import startup as startup_bench
from measure.startup import IREF_STEP_TIME, final_level, powerup_peaks, startup, supply_peak, vg_step
from measure.waveform import WaveformError

LSB = 2e-3
VREF = 0.4
FINAL = 0.656


def times(stop=250e-6, step=50e-9):
    return [index * step for index in range(int(stop / step) + 1)]


def test_known_exponential_start():
    grid = times()
    out = [FINAL * (1 - math.exp(-time / 5e-6)) for time in grid]
    # within 1 mV of 0.656 V: 5 us * ln(656)
    assert startup(grid, out, FINAL, LSB) == pytest.approx(5e-6 * math.log(656), rel=0.01)


def test_wrong_state_fails():
    grid = times()
    # output parks at VREF, where a dead bias would leave it
    out = [0.4 * (1 - math.exp(-time / 5e-6)) for time in grid]
    with pytest.raises(WaveformError):
        startup(grid, out, FINAL, LSB)


def test_leaving_the_band_before_the_step_fails():
    grid = times()
    out = [FINAL if time < 120e-6 else FINAL + 5e-3 for time in grid]
    with pytest.raises(WaveformError):
        startup(grid, out, FINAL, LSB)


def test_vg_overshoot_and_settling():
    grid = times()
    tau, omega = 1e-6, 2 * math.pi * 1e6
    vg = []
    for time in grid:
        if time <= IREF_STEP_TIME:
            vg.append(0.37)
        else:
            elapsed = time - IREF_STEP_TIME
            vg.append(0.37 + 0.01 * (1 - math.exp(-elapsed / tau) * math.cos(omega * elapsed)))
    overshoot, settle = vg_step(grid, vg)
    assert 50 < overshoot < 65
    assert settle == pytest.approx(tau * math.log(50), rel=0.25)


def test_vg_that_does_not_move_fails():
    grid = times()
    with pytest.raises(WaveformError):
        vg_step(grid, [0.37 for _ in grid])


def bump(grid, centre, height):
    return [height * math.exp(-((time - centre) / 2e-6) ** 2) for time in grid]


@pytest.mark.parametrize("first, second", [(1.15, 0.9), (0.9, 1.15)])
def test_powerup_peaks_pick_the_higher_bump(first, second):
    grid = times()
    out = [a + b for a, b in zip(bump(grid, 10e-6, first), bump(grid, 40e-6, second))]
    vg = [0.35 + a for a in bump(grid, 20e-6 if first > second else 60e-6, 0.3)]
    out_peak, out_time, vg_peak, vg_time, vg_final = powerup_peaks(grid, out, vg)
    assert out_peak == pytest.approx(max(first, second), rel=1e-3)
    assert out_time == pytest.approx(10e-6 if first > second else 40e-6, abs=0.1e-6)
    assert vg_peak == pytest.approx(0.65, rel=1e-3)
    assert vg_time == pytest.approx(20e-6 if first > second else 60e-6, abs=0.1e-6)
    assert vg_final == pytest.approx(0.35, abs=1e-6)


def test_powerup_peaks_ignore_the_reference_step():
    grid = times()
    out = [0.6 if time <= IREF_STEP_TIME else 1.2 for time in grid]
    vg = [0.35 if time <= IREF_STEP_TIME else 0.9 for time in grid]
    out_peak, _, vg_peak, _, _ = powerup_peaks(grid, out, vg)
    assert out_peak == pytest.approx(0.6)
    assert vg_peak == pytest.approx(0.35)


def test_powerup_peaks_need_samples():
    with pytest.raises(WaveformError):
        powerup_peaks([200e-6, 210e-6], [0.6, 0.6], [0.35, 0.35])


def test_supply_peak_of_a_known_pulse():
    grid = times()
    # 8 uA of IREF and a 250 uA charging pulse at 6 us on top
    current = [8e-6 + 250e-6 * math.exp(-((time - 6e-6) / 1e-6) ** 2) for time in grid]
    peak, time = supply_peak(grid, current)
    assert peak == pytest.approx(258e-6, rel=1e-6)
    assert time == pytest.approx(6e-6, abs=1e-9)


@pytest.mark.parametrize("first, second", [(120e-6, 80e-6), (80e-6, 120e-6)])
def test_supply_peak_picks_the_higher_bump(first, second):
    grid = times()
    current = [a + b for a, b in zip(bump(grid, 5e-6, first), bump(grid, 30e-6, second))]
    peak, time = supply_peak(grid, current)
    assert peak == pytest.approx(max(first, second), rel=1e-3)
    assert time == pytest.approx(5e-6 if first > second else 30e-6, abs=0.1e-6)


def test_supply_peak_ignores_the_reference_step():
    grid = times()
    current = [40e-6 if time <= IREF_STEP_TIME else 400e-6 for time in grid]
    peak, _ = supply_peak(grid, current)
    assert peak == pytest.approx(40e-6)


@pytest.mark.parametrize("grid, current", [([], []), ([200e-6, 210e-6], [1e-5, 1e-5]),
                                           ([0.0, 1e-6, 2e-6], [1e-5, 2e-5])])
def test_supply_peak_without_input_fails(grid, current):
    with pytest.raises(WaveformError):
        supply_peak(grid, current)


def write_run(folder, supply=True):
    grid = times()
    out = [FINAL * (1 - math.exp(-time / 5e-6)) for time in grid]
    vg = [0.37 if time <= IREF_STEP_TIME else 0.38 for time in grid]
    (folder / "startup.txt").write_text("".join(f"{t:.9e} {o:.9e} {t:.9e} {g:.9e}\n"
                                                for t, o, g in zip(grid, out, vg)))
    (folder / "startup_reference.txt").write_text(f"lsb = {LSB}\nvref_level = {VREF}\n")
    if supply:
        current = [50e-6 + 200e-6 * math.exp(-((time - 8e-6) / 1e-6) ** 2) for time in grid]
        (folder / "startup_supply.txt").write_text("".join(f"{t:.9e} {i:.9e}\n" for t, i in zip(grid, current)))


def test_main_prints_the_supply_peak(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_bench.main() == 0
    out = capsys.readouterr().out
    assert "idd_peak_ua = 250\n" in out
    assert "idd_peak_us = 8\n" in out


def test_main_without_the_supply_current_fails(tmp_path, monkeypatch):
    write_run(tmp_path, supply=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_bench.main() == 1


def test_final_level_from_the_waveform_before_the_step():
    grid = times()
    out = [FINAL * (1 - math.exp(-time / 5e-6)) for time in grid]
    final, offset = final_level(grid, out, VREF, LSB)
    assert final == pytest.approx(FINAL, abs=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-6)


def test_final_level_still_moving_before_the_step_fails():
    grid = times()
    # a start-up that still creeps 1 mV in the last 20 us has no code 128 level to settle to
    out = [FINAL - 1e-3 * max(0.0, (IREF_STEP_TIME - time) / 20e-6) for time in grid]
    with pytest.raises(WaveformError, match="holds no level"):
        final_level(grid, out, VREF, LSB)


def test_final_level_parked_at_vref_fails():
    grid = times()
    # a bias that never starts holds OUT still at VREF, which is not the code 128 level
    with pytest.raises(WaveformError, match="from code 128"):
        final_level(grid, [VREF for _ in grid], VREF, LSB)


def test_main_prints_the_final_level(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup_bench.main() == 0
    assert "out_final_v = 0.656\n" in capsys.readouterr().out
