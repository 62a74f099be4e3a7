import math

import pytest

from toprung import linearity

LSB = 1.2 / 256


def ramp(offset=0.0):
    return [offset + LSB * code for code in range(256)]


def test_ideal_ramp_is_perfect():
    result = linearity.analyse(ramp(0.01))
    assert result.dnl_max == pytest.approx(0, abs=1e-9)
    assert result.inl_max == pytest.approx(0, abs=1e-9)
    assert result.monotonic
    assert result.lsb_v == pytest.approx(LSB)
    assert result.offset_v == pytest.approx(0.01)


def test_step_error_at_the_carry_has_its_size_and_sign():
    volts = ramp()
    for code in range(128, 256):
        volts[code] += 0.3 * LSB
    result = linearity.analyse(volts)
    carry = result.dnl_lsb[128 - 9]
    assert carry == pytest.approx(0.3, abs=0.01)
    volts = ramp()
    for code in range(128, 256):
        volts[code] -= 0.3 * LSB
    result = linearity.analyse(volts)
    assert result.dnl_lsb[128 - 9] == pytest.approx(-0.3, abs=0.01)
    assert result.dnl_max == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.4, -0.6), (-0.6, 0.4)])
def test_worst_inl_is_found_in_either_order(first, second):
    volts = ramp()
    volts[50] += first * LSB
    volts[200] += second * LSB
    result = linearity.analyse(volts)
    assert result.inl_max == pytest.approx(0.6, abs=1e-6)
    assert result.inl_lsb[50 - 8] == pytest.approx(first, abs=1e-6)
    assert result.inl_lsb[200 - 8] == pytest.approx(second, abs=1e-6)


def test_a_falling_step_is_not_monotonic():
    volts = ramp()
    for code in range(100, 256):
        volts[code] -= 1.2 * LSB
    assert not linearity.analyse(volts).monotonic


def test_low_codes_are_reported_apart():
    volts = ramp()
    volts[0] += 2.0 * LSB
    result = linearity.analyse(volts)
    assert result.low_code_error_max == pytest.approx(2.0, abs=1e-6)
    assert result.inl_max == pytest.approx(0, abs=1e-9)


def test_full_scale_counts_the_offset():
    assert linearity.analyse(ramp(0.0)).full_scale_v == pytest.approx(1.2)
    assert linearity.analyse(ramp(0.012)).full_scale_v == pytest.approx(256 * (1.2 * 255 / 256 + 0.012) / 255)


@pytest.mark.parametrize("volts", [ramp()[:255], ramp()[:-1] + [math.nan], list(reversed(ramp())), ramp()[:-1] + ["1.2"]])
def test_bad_curves_fail(volts):
    with pytest.raises(linearity.LinearityError):
        linearity.analyse(volts)
