"""Settling measurement tests"""

import math

import pytest

from measure.settling import figures, levels
from measure.waveform import WaveformError, read_columns, read_values, settle_time

LSB = 2e-3
START = 0.654
FINAL = START + LSB
FIRST_LOAD_TIME = 1.3e-6
SHIFT_TIME = 3.25e-6
LOAD_TIME = 16e-6


def waveform(final=FINAL, tau=0.5e-6, stop=22e-6, step=10e-9):
    rows = []
    time = 0.0
    while time <= stop:
        value = START if time < LOAD_TIME else final - (final - START) * math.exp(-(time - LOAD_TIME) / tau)
        rows.append([time, value])
        time += step
    return rows


def measure(rows, final=FINAL, start=START, lsb=LSB, first_load_time=FIRST_LOAD_TIME,
            shift_time=SHIFT_TIME, load_time=LOAD_TIME):
    return figures(rows, final, start, lsb, first_load_time, shift_time, load_time)


def test_known_exponential():
    print("settling: 1 LSB step, tau 0.5 us")
    results = measure(waveform())
    # 1 LSB step into a 0.5 LSB band: tau * ln 2
    assert results["settle_us"] == pytest.approx(0.5 * math.log(2), rel=0.02)
    assert results["glitch_mv"] == pytest.approx(0.0, abs=1e-9)
    assert results["step_lsb"] == pytest.approx(1.0, rel=1e-3)


def test_slower_step_takes_longer():
    assert measure(waveform(tau=1e-6))["settle_us"] == pytest.approx(math.log(2), rel=0.02)


def test_settling_counts_from_the_load_edge():
    rows = waveform()
    later = [[time + 0.5e-6, value] for time, value in rows]
    results = measure(later, first_load_time=FIRST_LOAD_TIME + 0.5e-6, shift_time=SHIFT_TIME + 0.5e-6,
                      load_time=LOAD_TIME + 0.5e-6)
    assert results["settle_us"] == pytest.approx(0.5 * math.log(2), rel=0.02)


def test_dead_step_fails():
    with pytest.raises(WaveformError, match="is not within"):
        measure(waveform(final=START))


def test_reference_codes_one_lsb_apart():
    with pytest.raises(WaveformError, match="not one LSB"):
        measure(waveform(final=START + 2 * LSB), final=START + 2 * LSB)
    with pytest.raises(WaveformError, match="not one LSB"):
        measure(waveform(final=START - LSB), final=START - LSB)


def test_wrong_code_fails():
    with pytest.raises(WaveformError, match="is not within"):
        measure(waveform(final=START + 2 * LSB))


def test_code_moving_while_shifting_counts_from_its_departure():
    print("settling: the code jumps to 255 during the second word, as with LOAD ignored")
    rows = waveform()
    for row in rows:
        if 4.0e-6 <= row[0] < LOAD_TIME:
            row[1] = START + 128 * LSB
    # from the departure at 4 us to the load edge, then tau * ln 2 for the last LSB
    assert measure(rows)["settle_us"] == pytest.approx(12.0 + 0.5 * math.log(2), rel=0.01)


def test_code_never_loaded_counts_from_the_first_load():
    print("settling: the output stays at code 128, as with a register that never loads")
    rows = [[time, FINAL] for time, _ in waveform()]
    assert measure(rows)["settle_us"] == pytest.approx((LOAD_TIME - FIRST_LOAD_TIME) * 1e6, rel=0.01)


def test_small_drift_while_shifting_is_held():
    rows = waveform()
    for row in rows:
        if SHIFT_TIME <= row[0] < LOAD_TIME:
            row[1] = START + 0.4 * LSB
    assert measure(rows)["settle_us"] > 0


def test_load_before_shift_fails():
    with pytest.raises(WaveformError, match="not in that order"):
        measure(waveform(), shift_time=LOAD_TIME, load_time=SHIFT_TIME)
    with pytest.raises(WaveformError, match="not in that order"):
        measure(waveform(), first_load_time=SHIFT_TIME, shift_time=FIRST_LOAD_TIME)


def test_glitch_above_the_step():
    rows = waveform()
    for row in rows:
        if LOAD_TIME <= row[0] < LOAD_TIME + 50e-9:
            row[1] = FINAL + 3e-3
    assert measure(rows)["glitch_mv"] == pytest.approx(3.0, rel=0.01)


def test_glitch_below_the_start():
    rows = waveform()
    for row in rows:
        if LOAD_TIME <= row[0] < LOAD_TIME + 50e-9:
            row[1] = START - 1e-3
    assert measure(rows)["glitch_mv"] == pytest.approx(1.0, rel=0.01)


def test_settle_needs_the_band_at_the_end():
    times = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(WaveformError):
        settle_time(times, [0.0, 1.0, 1.0, 0.0], 1.0, 0.1, 0.0)
    assert settle_time(times, [0.0, 1.0, 1.0, 1.0], 1.0, 0.1, 0.0) == pytest.approx(0.9)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text(" 0.0 0.654\n 1e-9 nan\n")
    with pytest.raises(WaveformError):
        read_columns(path, 1)
    path.write_text(" 0.0 0.654\n 1e-9\n")
    with pytest.raises(WaveformError):
        read_columns(path, 1)


def test_reference_without_load_time_fails(tmp_path):
    path = tmp_path / "settling_reference.txt"
    path.write_text("tran1.final = 6.56e-01\ntran1.lsb = 2e-03\ntran1.vref_level = 4e-01\nconst.t_first_load = 1.3e-06\n"
                    "const.t_shift = 3.25e-06\n")
    with pytest.raises(WaveformError, match="t_load"):
        read_values(path, ["final", "lsb", "vref_level", "t_first_load", "t_shift", "t_load"])


def test_start_level_from_the_waveform_before_the_shift():
    # 0.654 V is VREF + 127 LSB for a VREF of 0.4 V
    assert levels(waveform(), FINAL, 0.4, LSB, SHIFT_TIME) == pytest.approx(START, abs=1e-9)


def test_start_level_of_another_code_fails():
    # the first word left the DAC at code 64
    with pytest.raises(WaveformError, match="from code 127"):
        levels(waveform(), FINAL, 0.4 + 63 * LSB, LSB, SHIFT_TIME)


def test_start_level_still_moving_fails():
    rows = [[time, value + (2e-3 if time > SHIFT_TIME - 0.5e-6 else 0.0)] for time, value in waveform()]
    with pytest.raises(WaveformError, match="holds no level"):
        levels(rows, FINAL, 0.4, LSB, SHIFT_TIME)


def test_final_level_of_another_code_fails():
    with pytest.raises(WaveformError, match="from code 128"):
        levels(waveform(), START + 20 * LSB, 0.4, LSB, SHIFT_TIME)
