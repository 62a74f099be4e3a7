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


@pytest.mark.parametrize("volts", [ramp()[:255], ramp() + [1.2], ramp()[:-1] + [math.nan], list(reversed(ramp())), [0.6] * 256,
                                   ramp()[:-1] + ["1.2"]])
def test_bad_curves_fail(volts):
    with pytest.raises(linearity.LinearityError):
        linearity.analyse(volts)


@pytest.mark.parametrize("dnl, monotonic", [(-0.99, True), (-1.0, False), (-1.01, False)])
def test_monotonic_threshold(dnl, monotonic):
    volts = ramp()
    volts[100] += dnl * LSB
    result = linearity.analyse(volts)
    assert result.dnl_lsb[100 - 9] == pytest.approx(dnl, abs=1e-9)
    assert result.monotonic is monotonic
    assert linearity.figures(result)["monotonic"] == int(monotonic)


@pytest.mark.parametrize("first, second, worst", [(0.3, -0.15, -0.45), (-0.3, 0.15, 0.45)])
def test_worst_dnl_is_found_with_either_sign_first(first, second, worst):
    volts = ramp()
    volts[60] += first * LSB
    volts[61] += second * LSB
    result = linearity.analyse(volts)
    assert result.dnl_lsb[60 - 9:63 - 9] == pytest.approx([first, second - first, -second], abs=1e-9)
    assert result.dnl_max == pytest.approx(abs(worst), abs=1e-9)


@pytest.mark.parametrize("first, later", [(0.5, -0.9), (-0.9, 0.5), (0.9, -0.5), (-0.5, 0.9)])
def test_worst_low_code_error_in_either_order(first, later):
    volts = ramp()
    volts[2] += first * LSB
    volts[5] += later * LSB
    result = linearity.analyse(volts)
    assert result.low_code_error_lsb[2] == pytest.approx(first, abs=1e-9)
    assert result.low_code_error_lsb[5] == pytest.approx(later, abs=1e-9)
    assert result.low_code_error_max == pytest.approx(0.9, abs=1e-9)
    assert result.dnl_max == pytest.approx(0, abs=1e-9)


def test_low_code_error_is_reading_minus_line():
    volts = ramp(0.01)
    volts[0] -= 1.5 * LSB
    volts[7] += 0.25 * LSB
    result = linearity.analyse(volts)
    assert result.low_code_error_lsb[0] == pytest.approx(-1.5, abs=1e-9)
    assert result.low_code_error_lsb[7] == pytest.approx(0.25, abs=1e-9)
    assert result.offset_v == pytest.approx(0.01, abs=1e-12)


def bowed():
    return [LSB * code + 0.4 * LSB * math.sin(math.pi * code / 300) for code in range(256)]


def test_endpoint_line_runs_through_codes_8_and_255():
    result = linearity.analyse(bowed())
    assert (len(result.low_code_error_lsb), len(result.inl_lsb), len(result.dnl_lsb)) == (8, 248, 247)
    assert result.inl_lsb[0] == pytest.approx(0, abs=1e-12)
    assert result.inl_lsb[-1] == pytest.approx(0, abs=1e-12)
    assert result.inl_lsb[254 - 8] != pytest.approx(0, abs=1e-4)
    assert result.lsb_v == pytest.approx((bowed()[255] - bowed()[8]) / 247, rel=1e-12)


@pytest.mark.parametrize("code", [7, 8, 254, 255])
def test_error_at_and_beside_the_endpoints(code):
    volts = ramp()
    volts[code] += 0.5 * LSB
    result = linearity.analyse(volts)
    if code == 7:
        assert result.dnl_max == pytest.approx(0, abs=1e-9)
        assert result.low_code_error_max == pytest.approx(0.5, abs=1e-9)
    elif code == 254:
        assert result.dnl_lsb[-2:] == pytest.approx([0.5, -0.5], abs=1e-9)
        assert result.inl_max == pytest.approx(0.5, abs=1e-9)
    else:
        # moving an endpoint tilts the line, so every code in between carries INL
        assert result.inl_max > 0.2
        assert result.lsb_v != pytest.approx(LSB, rel=1e-4)


def test_figures_carry_units():
    volts = ramp(0.01)
    volts[100] += 0.2 * LSB
    volts[3] -= 0.6 * LSB
    printed = linearity.figures(linearity.analyse(volts))
    assert printed == pytest.approx({"dnl_max_lsb": 0.2, "inl_max_lsb": 0.2, "monotonic": 1, "low_code_error_lsb": 0.6,
                                     "lsb_mv": 1e3 * LSB, "offset_mv": 10.0, "fs_v": 256 * (0.01 + 255 * LSB) / 255,
                                     "tue_lsb": 0.01 / LSB + 0.2}, abs=1e-9)
    assert isinstance(printed["monotonic"], int)


def test_tue_of_an_ideal_ramp_is_zero():
    assert linearity.analyse([code * 1.2 / 256 for code in range(256)]).tue_lsb == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset_lsb", [1.0, -1.0])
def test_tue_counts_an_offset_with_either_sign(offset_lsb):
    lsb = 1.2 / 256
    assert linearity.analyse([(code + offset_lsb) * lsb for code in range(256)]).tue_lsb == pytest.approx(1.0, abs=1e-9)


def test_tue_counts_a_gain_error_at_the_top_code():
    # 1% high gain puts code 255 2.55 LSB above the ideal line, a factor the endpoint fit takes out
    result = linearity.analyse([1.01 * code * 1.2 / 256 for code in range(256)])
    assert result.tue_lsb == pytest.approx(2.55, abs=1e-9)
    assert result.inl_max == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code", [3, 200])
def test_tue_finds_the_worst_code_anywhere(code):
    volts = [step * 1.2 / 256 for step in range(256)]
    volts[code] -= 0.7 * 1.2 / 256
    volts[code + 1] += 0.4 * 1.2 / 256
    assert linearity.analyse(volts).tue_lsb == pytest.approx(0.7, abs=1e-9)
