"""Phase margin measurement tests"""

import cmath
import math

import pytest

from measure.stability import (StabilityError, dc_gain, loop_gain, margins, normalised, phase_margin, read_sweeps,
                               top_gain)


def frequencies():
    return [10 ** (exponent / 10) for exponent in range(0, 81)]


def two_pole(gain, first, second):
    return [(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in frequencies()]


def closed(loop):
    return [(f, value / (1 + value)) for f, value in loop]


def expected_margin(loop):
    for (f1, l1), (f2, l2) in zip(loop, loop[1:]):
        if abs(l1) > 1 >= abs(l2):
            return 180 + math.degrees(cmath.phase(l2))
    raise AssertionError


def test_single_pole_is_near_ninety():
    loop = [(f, 1e4 / (1 + 1j * f / 100)) for f in frequencies()]
    margin, crossing = phase_margin(loop_gain(closed(loop)))
    assert margin == pytest.approx(90, abs=1)
    assert crossing == pytest.approx(1e6, rel=0.05)


def test_two_poles_give_their_margin():
    loop = two_pole(1e4, 100, 1e6)
    margin, _ = phase_margin(loop_gain(closed(loop)))
    # crossing near 0.79 MHz, second pole at 1 MHz: about 52 degrees
    assert margin == pytest.approx(expected_margin(loop), abs=2)
    assert 45 < margin < 60


def test_lower_margin_is_the_worst_in_both_orders():
    good = closed(two_pole(1e4, 100, 1e7))
    poor = closed(two_pole(1e4, 100, 3e5))
    results = margins([good, poor] * 128, loop_gain)
    assert min(range(256), key=lambda code: results[code][0]) == 1
    results = margins([poor, good] * 128, loop_gain)
    assert min(range(256), key=lambda code: results[code][0]) == 0


def test_normalised_response():
    loop = two_pole(1e4, 100, 1e6)
    scaled = [(f, 5e-3 * value) for f, value in closed(loop)]
    margin, _ = phase_margin(loop_gain(normalised(scaled)))
    assert margin == pytest.approx(expected_margin(loop), abs=2)


def test_no_loop_gain_fails():
    with pytest.raises(StabilityError):
        phase_margin(loop_gain(closed([(f, 0.5 / (1 + 1j * f)) for f in frequencies()])))


def test_missing_codes_fail(tmp_path):
    path = tmp_path / "stability_ota.txt"
    rows = []
    for _ in range(255):
        rows += [f" {f:.8e} {value.real:.8e} {value.imag:.8e}" for f, value in closed(two_pole(1e4, 100, 1e7))]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(StabilityError):
        margins(read_sweeps(path), loop_gain)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "stability_ota.txt"
    path.write_text(" 1.0 0.9 -0.1\n 10.0 x 0.2\n")
    with pytest.raises(StabilityError):
        read_sweeps(path)


def test_lowest_dc_gain_in_both_orders():
    high = closed(two_pole(1e4, 100, 1e7))
    low = closed(two_pole(1e3, 100, 1e7))
    assert dc_gain([high, low]) == (pytest.approx(60, abs=0.1), 1)
    assert dc_gain([low, high]) == (pytest.approx(60, abs=0.1), 0)


def test_top_gain_is_the_last_code():
    sweeps = [closed(two_pole(1e4, 100, 1e7))] * 255 + [closed(two_pole(316, 100, 1e7))]
    assert top_gain(sweeps) == pytest.approx(50, abs=0.1)
    assert dc_gain(sweeps) == (pytest.approx(50, abs=0.1), 255)


def test_top_gain_below_one_is_negative():
    # an output stage clipped at the top code leaves a loop gain under 1
    sweeps = [closed(two_pole(1e4, 100, 1e7))] * 255 + [closed(two_pole(0.4, 100, 1e7))]
    assert top_gain(sweeps) == pytest.approx(20 * math.log10(0.4), abs=0.1)


def test_top_gain_needs_every_code():
    with pytest.raises(StabilityError):
        top_gain([closed(two_pole(1e4, 100, 1e7))] * 200)
