"""Model fit and agreement tests"""

import math

import pytest

from measure.model import (CODES, ModelError, agreement, band_noise, fit_levels, fit_noise,
                           model_levels, read_points, read_sweep, time_constant)

VREF = 0.4
LSB = 2e-3


def ideal_points(offset=1e-3, gains=None):
    gains = gains or [1.0] * 8
    points = {0: {"vout": VREF + offset}}
    for bit in range(8):
        points[1 << bit] = {"vout": VREF + offset + gains[bit] * LSB * (1 << bit)}
    return points


def write_points(path, points):
    lines = ["kirtrim model points"]
    for code, values in points.items():
        lines += [f"const.code = {code:.12e}", f"op1.vout = {values['vout']:.12e}",
                  "op1.isupply = 4.77e-05", "op1.viref = 6.6e-01"]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(path, volts, codes=None):
    codes = range(CODES) if codes is None else codes
    lines = ["kirtrim model sweep"]
    for code, volt in zip(codes, volts):
        lines += [f"const.code = {code:.12e}", f"op1.vout = {volt:.12e}"]
    path.write_text("\n".join(lines) + "\n")


def test_levels_of_a_known_ladder():
    print("fit: bit 3 at 1.5 times its weight, offset 1 mV")
    offset, weights = fit_levels(ideal_points(1e-3, [1, 1, 1, 1.5, 1, 1, 1, 1]), VREF)
    assert offset == pytest.approx(1e-3, abs=1e-12)
    assert weights[3] == pytest.approx(1.5 * 8 * LSB)
    assert weights[7] == pytest.approx(128 * LSB)
    levels = model_levels(offset, weights, VREF)
    assert levels[0] == pytest.approx(VREF + 1e-3)
    assert levels[255] == pytest.approx(VREF + 1e-3 + 255 * LSB + 4 * LSB)


def test_negative_offset_keeps_its_sign():
    offset, _ = fit_levels(ideal_points(-2e-3), VREF)
    assert offset == pytest.approx(-2e-3, abs=1e-12)


def test_dead_bit_fails():
    with pytest.raises(ModelError):
        fit_levels(ideal_points(0, [1, 1, 1, 1, 0, 1, 1, 1]), VREF)


def test_points_read_back(tmp_path):
    path = tmp_path / "points.txt"
    write_points(path, ideal_points())
    points = read_points(path)
    assert points[128]["vout"] == pytest.approx(VREF + 1e-3 + 128 * LSB)


def test_missing_point_fails(tmp_path):
    path = tmp_path / "points.txt"
    points = ideal_points()
    del points[16]
    write_points(path, points)
    with pytest.raises(ModelError):
        read_points(path)


def test_garbled_point_fails(tmp_path):
    path = tmp_path / "points.txt"
    write_points(path, ideal_points())
    path.write_text(path.read_text().replace("op1.vout = 4", "op1.vout = four", 1))
    with pytest.raises(ModelError):
        read_points(path)


def test_noise_fit_of_known_densities():
    print("fit: 30 nV/rtHz white, 2 uV/rtHz at 1 Hz flicker")
    white, flicker = (30e-9) ** 2, (2e-6) ** 2
    frequencies = [10 ** (index / 20) for index in range(101)]
    densities = [math.sqrt(white + flicker / frequency) for frequency in frequencies]
    fitted_white, fitted_flicker = fit_noise(frequencies, densities)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)
    expected = math.sqrt(white * (100e3 - 1) + flicker * math.log(1e5))
    assert band_noise(fitted_white, fitted_flicker) == pytest.approx(expected)


def test_noise_fit_of_white_alone():
    frequencies = [10 ** (index / 20) for index in range(101)]
    white, flicker = fit_noise(frequencies, [50e-9] * len(frequencies))
    assert white == pytest.approx((50e-9) ** 2, rel=1e-6)
    assert flicker == pytest.approx(0, abs=1e-24)


def test_short_spectrum_fails():
    frequencies = [10 ** (index / 20) for index in range(61)]
    with pytest.raises(ModelError):
        fit_noise(frequencies, [50e-9] * len(frequencies))


def test_garbled_spectrum_fails():
    frequencies = [10 ** (index / 20) for index in range(101)]
    densities = [50e-9] * len(frequencies)
    densities[40] = float("nan")
    with pytest.raises(ModelError):
        fit_noise(frequencies, densities)


def step(tau, start=0.654, final=0.656, step_time=1e-6, end=4e-6, points=2000):
    times = [end * index / points for index in range(points + 1)]
    values = [start if time < step_time else final - (final - start) * math.exp(-(time - step_time) / tau)
              for time in times]
    return times, values


def test_time_constant_of_a_single_pole():
    print("step: 200 ns pole, rising and falling")
    times, values = step(200e-9)
    assert time_constant(times, values, 0.654, 0.656, 1e-6) == pytest.approx(200e-9, rel=0.01)
    times, values = step(200e-9, start=0.656, final=0.654)
    assert time_constant(times, values, 0.656, 0.654, 1e-6) == pytest.approx(200e-9, rel=0.01)


def test_ringing_step_gives_its_first_crossing():
    times, values = step(200e-9)
    ringing = [value + (2e-4 * math.sin((time - 1e-6) / 100e-9) * math.exp(-(time - 1e-6) / 2e-6)
                        if time > 1.5e-6 else 0.0) for time, value in zip(times, values)]
    assert time_constant(times, ringing, 0.654, 0.656, 1e-6) == pytest.approx(200e-9, rel=0.01)


def test_step_that_never_arrives_fails():
    times, values = step(200e-9, final=0.6548)
    with pytest.raises(ModelError):
        time_constant(times, values, 0.654, 0.656, 1e-6)


def test_step_the_wrong_way_fails():
    times, values = step(200e-9, start=0.656, final=0.654)
    with pytest.raises(ModelError):
        time_constant(times, values, 0.654, 0.656, 1e-6)


def ramp():
    return [VREF + code * LSB for code in range(CODES)]


def test_agreement_of_a_known_error():
    print("agreement: model 0.3 LSB high at code 77, 0.1 LSB low at code 200")
    model = ramp()
    model[77] += 0.3 * LSB
    model[200] -= 0.1 * LSB
    error, code, lsb = agreement(ramp(), model)
    assert lsb == pytest.approx(LSB)
    assert error == pytest.approx(0.3, abs=1e-6)
    assert code == 77


def test_agreement_worst_in_both_orders():
    model = ramp()
    model[10] -= 0.4 * LSB
    model[240] += 0.2 * LSB
    assert agreement(ramp(), model)[:2] == (pytest.approx(0.4, abs=1e-6), 10)
    model = ramp()
    model[10] += 0.2 * LSB
    model[240] -= 0.4 * LSB
    assert agreement(ramp(), model)[:2] == (pytest.approx(0.4, abs=1e-6), 240)


def test_agreement_is_not_symmetric_in_lsb():
    # the LSB is the transistor sweep's, so a model at twice the gain is 255 LSB off at the top
    model = [VREF + 2 * code * LSB for code in range(CODES)]
    error, code, _ = agreement(ramp(), model)
    assert error == pytest.approx(255, rel=1e-6)
    assert code == 255


def test_short_sweep_fails():
    with pytest.raises(ModelError):
        agreement(ramp()[:255], ramp())


def test_reversed_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, ramp()[::-1], list(range(CODES))[::-1])
    with pytest.raises(ModelError):
        read_sweep(path)


def test_truncated_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, ramp()[:200], range(200))
    with pytest.raises(ModelError):
        read_sweep(path)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, ramp())
    path.write_text(path.read_text().replace("op1.vout = 4", "op1.vout = 4.1.2", 1))
    with pytest.raises(ModelError):
        read_sweep(path)
