import math
from pathlib import Path

import pytest

from toprung import trim

CASES = sorted((Path(__file__).parent / "cases").glob("trim_*.csv"))


def load(path):
    header, readings = {}, {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            key, _, value = line[1:].strip().partition(": ")
            header[key] = value
        elif line[0].isdigit():
            code, value = line.split(",")
            readings[int(code)] = float(value)
    return header, float(header["vdd"]), readings


def fs_sweep(low, high, code=20):
    """Readings at code 255 whose full scale is low at code and high at the code above, 0.47% a code elsewhere."""
    volts = {}
    for index in range(trim.CODES):
        fs = low * 1.0047 ** (index - code) if index <= code else high * 1.0047 ** (index - code - 1)
        volts[index] = fs * 255 / 256
    return volts


def nominal():
    return fs_sweep(1.2 - 0.0028, 1.2 + 0.0028)


def test_every_case_is_here():
    names = {path.stem for path in CASES}
    for name in ("clipped_top", "repeated_reading", "half_scale", "out_of_range_high", "out_of_range_low",
                 "tie_ascending", "tie_descending", "near_upper", "near_lower", "nominal",
                 "missing_middle", "missing_first", "missing_last", "step_0p29", "step_0p31", "step_0p69", "step_0p71",
                 "clip_below", "clip_at", "clip_glitch", "target_at_first", "target_at_last"):
        assert f"trim_{name}" in names


def test_cases_are_whole_sweeps_unless_they_test_a_gap():
    for path in CASES:
        _, _, readings = load(path)
        if "missing" in path.stem:
            assert len(readings) == trim.CODES - 1
        else:
            assert sorted(readings) == list(range(trim.CODES)), path.stem


def test_tie_cases_keep_their_order():
    _, _, rising = load(path_of("tie_ascending"))
    _, _, falling = load(path_of("tie_descending"))
    assert list(rising) == sorted(rising)
    assert list(falling) == sorted(falling, reverse=True)
    assert trim.full_scale(rising[21]) - trim.TARGET_FS_V == pytest.approx(trim.TARGET_FS_V - trim.full_scale(rising[20]), abs=1e-12)


def path_of(name):
    return Path(__file__).parent / "cases" / f"trim_{name}.csv"


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path):
    header, vdd, readings = load(path)
    if header["expect"] == "fail":
        with pytest.raises(trim.TrimError, match=header["reason"]):
            trim.choose(readings, vdd)
    else:
        assert trim.choose(readings, vdd).code == int(header["expect"].split()[1])


def test_choice_names_its_bracket():
    choice = trim.choose(fs_sweep(1.2 - 0.002, 1.2 + 0.0035), 1.8)
    assert (choice.code, choice.below, choice.above) == (20, 20, 21)
    assert choice.full_scale_v == pytest.approx(1.198, abs=1e-9)
    choice = trim.choose(fs_sweep(1.2 - 0.0035, 1.2 + 0.002), 1.8)
    assert (choice.code, choice.below, choice.above) == (21, 20, 21)
    assert choice.full_scale_v == pytest.approx(1.202, abs=1e-9)


def test_full_scale_counts_offset():
    assert trim.full_scale(1.2 * 255 / 256) == pytest.approx(1.2)
    assert trim.full_scale(1.2 * 255 / 256 + 0.012) == pytest.approx(1.2 + 0.012 * 256 / 255)


@pytest.mark.parametrize("below, above, code", [
    (0.0028 + 0.5e-9, 0.0028, 20),
    (0.0028 + 2e-9, 0.0028, 21),
    (0.0028, 0.0028 + 2e-9, 20),
])
def test_tie_tolerance(below, above, code):
    assert trim.choose(fs_sweep(1.2 - below, 1.2 + above), 1.8).code == code


def test_two_judged_readings_are_enough():
    readings = {code: 1.62 for code in range(trim.CODES)}
    readings[0], readings[1] = 1.199 * 255 / 256, 1.204 * 255 / 256
    assert trim.choose(readings, 1.8).code == 0
    readings[1] = 1.62
    with pytest.raises(trim.TrimError, match="fewer than two"):
        trim.choose(readings, 1.8)


@pytest.mark.parametrize("vdd, reason", [(1.0, "supply"), (3.0, "supply"), ("1.8", "supply"), (1.0001, "clip level")])
def test_supply_out_of_range_fails(vdd, reason):
    with pytest.raises(trim.TrimError, match=reason):
        trim.choose(nominal(), vdd)


def test_supply_just_inside_range_trims():
    assert trim.choose(nominal(), 2.999).code == 20


def test_missing_codes_are_listed():
    readings = {code: value for code, value in nominal().items() if code % 2}
    with pytest.raises(trim.TrimError, match=r"trim code 0, 2, 4, 6, 8, 10, 12, 14 and more"):
        trim.choose(readings, 1.8)


@pytest.mark.parametrize("value", [0.0, -0.01])
def test_reading_not_positive_fails(value):
    readings = nominal()
    readings[0] = value
    with pytest.raises(trim.TrimError, match="not positive"):
        trim.choose(readings, 1.8)


@pytest.mark.parametrize("change, reason", [
    ({}, "no readings"),
    ({5: math.nan}, "not a number"),
    ({5: math.inf}, "not a number"),
    ({5: "1.2"}, "not a number"),
    ({5: True}, "not a number"),
    ({64: 1.2}, "trim code 64"),
    ({-1: 1.2}, "trim code -1"),
    ({0.5: 1.2}, "trim code 0.5"),
])
def test_garbled_readings_fail(change, reason):
    readings = {**nominal(), **change} if change else {}
    with pytest.raises(trim.TrimError, match=reason):
        trim.choose(readings, 1.8)


def test_garbled_supply_fails():
    with pytest.raises(trim.TrimError, match="supply"):
        trim.choose(nominal(), 18)
