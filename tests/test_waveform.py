"""Output level check of the transient benches"""

import pytest

from measure.waveform import WaveformError, check_level

LSB = 2e-3


def test_level_of_its_code_passes():
    assert check_level(0.4 + 128 * LSB + 0.5e-3, 0.4, 128, LSB) == pytest.approx(0.25)


def test_level_read_as_code_0_fails():
    with pytest.raises(WaveformError, match="from code 0"):
        check_level(0.4 + 128 * LSB * 1.01, 0.4, 0, LSB)


@pytest.mark.parametrize("code", [127, 129])
def test_neighbouring_codes_lie_within_the_tolerance(code):
    # the check catches a wrong state, not a one-LSB slip
    check_level(0.4 + 128 * LSB * 1.01, 0.4, code, LSB)


def test_output_left_at_vref_fails_for_code_128():
    with pytest.raises(WaveformError, match=r"-128 LSB from code 128"):
        check_level(0.4, 0.4, 128, LSB)


def test_tolerance_grows_with_the_code():
    # 3 % of 255 LSB plus 2 LSB is 9.65 LSB
    check_level(0.4 + 264.6 * LSB, 0.4, 255, LSB)
    with pytest.raises(WaveformError, match="more than 9.65 LSB"):
        check_level(0.4 + 264.7 * LSB, 0.4, 255, LSB)


def test_lsb_not_positive_fails():
    with pytest.raises(WaveformError, match="not positive"):
        check_level(0.656, 0.4, 128, 0.0)
