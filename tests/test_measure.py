import cmath
import math

import pytest

from toprung import measure


def exponential(tau, rising=True, stop=20e-6, step=1e-9, start=1e-6):
    times = [index * step for index in range(int(stop / step))]
    values = []
    for time in times:
        settled = 0.0 if time < start else 1.0 - math.exp(-(time - start) / tau)
        values.append(settled if rising else 1.0 - settled)
    return times, values


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_one_pole(rising):
    times, values = exponential(100e-9, rising)
    final = 1.0 if rising else 0.0
    result = measure.settling_time(times, values, 1e-6, final, 1e-3)
    assert result == pytest.approx(100e-9 * math.log(1000), rel=0.01)


def test_settling_takes_the_last_exit_from_the_band():
    times = [index * 1e-9 for index in range(3000)]
    values = [1.0 + 0.01 * math.exp(-time / 200e-9) * math.cos(2 * math.pi * time / 100e-9) for time in times]
    result = measure.settling_time(times, values, 0.0, 1.0, 1e-3)
    assert 380e-9 < result < 470e-9


def test_settling_fails_when_the_end_is_outside_the_band():
    times, values = exponential(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 1e-6, 1.0, 1e-3)


def two_pole(gain, first, second):
    frequencies = [10 ** (index / 40) for index in range(400)]
    gains = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]
    return frequencies, gains


def test_phase_margin_of_two_poles():
    frequencies, gains = two_pole(1e4, 100, 2e6)
    margin, crossing = measure.phase_margin(frequencies, gains)
    assert crossing == pytest.approx(0.91e6, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / 2e6)), abs=0.3)


def test_phase_margin_halves_with_a_closer_pole():
    _, wide = measure.phase_margin(*two_pole(1e4, 100, 2e6))
    margin_far, _ = measure.phase_margin(*two_pole(1e4, 100, 20e6))
    margin_near, _ = measure.phase_margin(*two_pole(1e4, 100, 0.5e6))
    assert margin_far > 85
    assert margin_near < 40


def test_phase_margin_needs_a_crossing():
    frequencies, gains = two_pole(0.5, 100, 2e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequencies, gains)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(list(reversed(frequencies)), gains)


def test_loop_gain_from_two_injections():
    # a driver -A beta V(load) behind an output impedance, into a load impedance
    gain, output, load = 1000 * 0.3, 500 + 200j, 2000 - 800j
    true = gain * load / (load + output)

    def solve(voltage, current):
        # unknowns: driver-side voltage, load-side voltage, current from driver to load
        rows = [[-1, -gain, -output], [-1, 1, 0], [0, 1 / load, -1]]
        right = [0, voltage, current]
        determinant = lambda m: (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                                 + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
        whole = determinant(rows)
        return [determinant([[right[r] if c == k else rows[r][c] for c in range(3)] for r in range(3)]) / whole for k in range(3)]

    driver, load_side, _ = solve(1, 0)
    _, _, from_driver = solve(0, 1)
    result = measure.loop_gain(-driver / load_side, -from_driver / (from_driver + 1))
    assert abs(result - true) < 1e-6 * abs(true)
    assert abs(-driver / load_side - true) > 0.05 * abs(true)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2 3\n4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 3)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 3)


@pytest.mark.parametrize("rising", [True, False])
def test_overshoot_follows_the_step_direction(rising):
    times = [index * 1e-9 for index in range(1000)]
    sign = 1.0 if rising else -1.0
    values = [sign * (1 - math.exp(-time / 50e-9) * math.cos(2 * math.pi * time / 200e-9)) for time in times]
    peak = max(sign * value for value in values) - 1
    assert measure.overshoot(times, values, 0, 1e-6, 0.0, sign) == pytest.approx(peak, rel=1e-6)
    assert peak > 0.1
    # a step that stops short has no overshoot
    assert measure.overshoot(times, [0.5 * sign * (1 - math.exp(-time / 50e-9)) for time in times], 0, 1e-6, 0.0, sign) == 0.0


def test_overshoot_and_excursion_need_samples():
    with pytest.raises(measure.MeasureError):
        measure.overshoot([0.0, 1.0], [0.0, 1.0], 2.0, 3.0, 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.overshoot([0.0, 1.0], [0.0, 1.0], 0.0, 1.0, 1.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.excursion([0.0, 1.0], [0.0, 1.0], 2.0, 3.0, 0.0)


def test_excursion_takes_either_side():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.excursion(times, [0.6, 0.55, 0.68, 0.6, 0.6], 0.0, 4.0, 0.6) == pytest.approx(0.08)
    assert measure.excursion(times, [0.6, 0.68, 0.52, 0.6, 0.6], 0.0, 4.0, 0.6) == pytest.approx(0.08)
    assert measure.excursion(times, [0.6, 0.68, 0.52, 0.6, 0.6], 2.5, 4.0, 0.6) == pytest.approx(0.0)


def test_table_rows_must_have_exactly_their_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2 3\n4 5 6 7\n")
    with pytest.raises(measure.MeasureError, match="expected 3 numbers, found 4"):
        measure.read_table(path, 3)
    path.write_text("1 2 3\n\n4 5 6\n")
    assert measure.read_table(path, 3) == [[1, 2, 3], [4, 5, 6]]


def test_settling_interpolates_the_last_exit():
    # the band of 0.1 around 1 is left for the last time between 1 and 2 s, at 1.8 s
    assert measure.settling_time([0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 1.0, 1.0], 0.0, 1.0, 0.1) == pytest.approx(1.8)
    assert measure.settling_time([0.0, 1.0, 2.0, 3.0], [2.0, 1.5, 1.0, 1.0], 0.0, 1.0, 0.1) == pytest.approx(1.8)


def test_settling_counts_the_sample_at_the_start():
    assert measure.settling_time([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.0, 1.0, 0.1) == pytest.approx(0.9)
    assert measure.settling_time([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.5, 1.0, 0.1) == 0.0


@pytest.mark.parametrize("end, settles", [(1.09, True), (1.11, False), (0.89, False)])
def test_settling_needs_the_end_inside_the_band(end, settles):
    times, values = [0.0, 1.0, 2.0], [0.0, 1.0, end]
    if settles:
        assert measure.settling_time(times, values, 0.0, 1.0, 0.1) == pytest.approx(0.9)
    else:
        with pytest.raises(measure.MeasureError, match="ends"):
            measure.settling_time(times, values, 0.0, 1.0, 0.1)


@pytest.mark.parametrize("band", [0.0, -1e-3])
def test_settling_band_must_be_positive(band):
    with pytest.raises(measure.MeasureError, match="band"):
        measure.settling_time([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0, 1.0, band)


def test_phase_margin_needs_distinct_frequencies():
    frequencies, gains = two_pole(1e4, 100, 2e6)
    frequencies[100] = frequencies[99]
    with pytest.raises(measure.MeasureError, match="rise"):
        measure.phase_margin(frequencies, gains)


def test_phase_margin_unwraps_past_180_degrees():
    # three poles, so the phase passes -180 degrees before the crossing and the margin is negative
    frequencies = [10 ** (index / 40) for index in range(400)]
    gains = [1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e4) ** 2) for f in frequencies]
    margin, crossing = measure.phase_margin(frequencies, gains)
    expected = 180 - math.degrees(math.atan(crossing / 100) + 2 * math.atan(crossing / 1e4))
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < -20
