import math
from pathlib import Path

import pytest

from toprung import trim

CASES = sorted((Path(__file__).parent / "cases").glob("trim_*.csv"))


def load(path):
    lines = path.read_text().splitlines()
    expect = lines[1].split(": ", 1)[1]
    vdd = float(lines[2].split(": ", 1)[1])
    readings = {}
    for line in lines[4:]:
        code, value = line.split(",")
        readings[int(code)] = float(value)
    return expect, vdd, readings


def test_every_case_is_here():
    names = {path.stem for path in CASES}
    for name in ("clipped_top", "repeated_reading", "half_scale", "out_of_range_high", "out_of_range_low",
                 "tie_ascending", "tie_descending", "near_upper", "near_lower", "nominal"):
        assert f"trim_{name}" in names


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path):
    expect, vdd, readings = load(path)
    if expect == "fail":
        with pytest.raises(trim.TrimError):
            trim.choose(readings, vdd)
    else:
        assert trim.choose(readings, vdd).code == int(expect.split()[1])


def test_full_scale_counts_offset():
    assert trim.full_scale(1.2 * 255 / 256) == pytest.approx(1.2)
    assert trim.full_scale(1.2 * 255 / 256 + 0.012) == pytest.approx(1.2 + 0.012 * 256 / 255)


@pytest.mark.parametrize("readings, vdd", [
    ({}, 1.8),
    ({0: 1.19, 1: math.nan}, 1.8),
    ({0: 1.19, 64: 1.2}, 1.8),
    ({0: 1.19, 1: "1.2"}, 1.8),
    ({0.5: 1.19, 1: 1.2}, 1.8),
    ({0: 1.19, 1: 1.2}, 18),
])
def test_garbled_readings_fail(readings, vdd):
    with pytest.raises(trim.TrimError):
        trim.choose(readings, vdd)
