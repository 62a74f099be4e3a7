"""Waveform measurements: settling time, loop gain and phase margin."""

import cmath
import math


class MeasureError(ValueError):
    """The waveform cannot give the figure."""


def read_table(path, columns):
    """Read an ngspice wrdata file: rows of numbers, columns counted after the scale of each vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: expected {columns} numbers, found {len(words)}")
            try:
                values = [float(word) for word in words]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: can't read '{line.strip()}'") from error
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: '{line.strip()}' is not finite")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return rows


def settling_time(times, values, start, final, band):
    """Time from start until the signal last leaves final +- band; the signal must end inside the band."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("times and values differ in length or are too short")
    if band <= 0:
        raise MeasureError("band must be positive")
    window = [(time, value) for time, value in zip(times, values) if time >= start]
    if len(window) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    if abs(window[-1][1] - final) > band:
        raise MeasureError(f"the signal ends {window[-1][1] - final:+.4g} from its final value, outside +-{band:g}")
    last_out = None
    for index, (time, value) in enumerate(window):
        if abs(value - final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    # interpolate the crossing back into the band
    (time0, value0), (time1, value1) = window[last_out], window[last_out + 1]
    edge = final + math.copysign(band, value0 - final)
    fraction = (value0 - edge) / (value0 - value1) if value0 != value1 else 1.0
    return time0 + fraction * (time1 - time0) - start


def overshoot(times, values, start, stop, initial, final):
    """Largest travel past final in the direction from initial to final, between start and stop; 0 if none."""
    if initial == final:
        raise MeasureError("initial and final values are equal, so the step has no direction")
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    direction = 1.0 if final > initial else -1.0
    return max(0.0, max(direction * (value - final) for value in window))


def excursion(times, values, start, stop, final):
    """Largest distance from final, either way, between start and stop."""
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return max(abs(value - final) for value in window)


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's two injections at one break.

    voltage_ratio is -V(driver side) / V(load side) with a series voltage injection; current_ratio is
    -I(from the driver) / I(into the load) with a shunt current injection into the load side.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequencies, gains):
    """Phase margin in degrees and unity-gain frequency of a complex loop gain sampled at rising frequencies."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasureError("frequencies and gains differ in length or are too short")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not rise")
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise MeasureError(f"loop gain is {magnitudes[0]:.3g} at the lowest frequency, so there is no crossing")
    for index in range(1, len(gains)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            break
    else:
        raise MeasureError("loop gain never falls below 1")

    # interpolate the unity crossing on log scales
    low, high = index - 1, index
    fraction = math.log(magnitudes[low]) / (math.log(magnitudes[low]) - math.log(magnitudes[high]))
    frequency = math.exp(math.log(frequencies[low]) + fraction * (math.log(frequencies[high]) - math.log(frequencies[low])))
    # unwrap the phase from DC, where the loop gain of a negative-feedback loop is near 0 degrees
    unwrapped = [cmath.phase(gains[0])]
    for earlier, later in zip(gains[:high], gains[1:high + 1]):
        step = cmath.phase(later) - cmath.phase(earlier)
        unwrapped.append(unwrapped[-1] + (step + math.pi) % (2 * math.pi) - math.pi)
    phase = unwrapped[low] + fraction * (unwrapped[high] - unwrapped[low])
    return 180.0 + math.degrees(phase), frequency
