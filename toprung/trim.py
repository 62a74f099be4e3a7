"""Production trim: offset and gain trim codes from readings taken at 27 C and 1.8 V."""

import dataclasses
import math
import typing

TARGET_FS_V = 1.200
CODES = 64
STEP_MIN = 0.003
STEP_MAX = 0.007
CLIP_MARGIN_V = 0.25
TIE_V = 1e-9
GAIN_UNTRIMMED_CODE = 32

LSB_V = TARGET_FS_V / 256
TARGET_INTERCEPT_V = LSB_V / 2
OFFSET_CODES = 32
OFFSET_BITS = 5
OFFSET_UNTRIMMED_CODE = 16
OFFSET_STEP_MIN_V = 0.9e-3
OFFSET_STEP_MAX_V = 2.7e-3
LOW_CODE = 16
HIGH_CODE = 255
GAIN_SWEEP_TOLERANCE_V = 0.5e-3


class TrimError(ValueError):
    """The part fails trim; the message gives the reason."""


@dataclasses.dataclass
class TrimChoice:
    code: int
    full_scale_v: float
    below: int
    above: int


@dataclasses.dataclass
class OffsetChoice:
    code: int
    intercept: float
    below: int
    above: int


class TwoPointTrim(typing.NamedTuple):
    offset: OffsetChoice
    gain: TrimChoice


def full_scale(v255):
    """Full scale from the output at code 255, so that an output offset counts as error."""
    return 256.0 * v255 / 255.0


def intercept(v16, v255):
    """Output at code 0 on the line through the readings at codes 16 and 255."""
    return (HIGH_CODE * v16 - LOW_CODE * v255) / (HIGH_CODE - LOW_CODE)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def listed(codes):
    return ", ".join(map(str, codes[:8])) + (" and more" if len(codes) > 8 else "")


def check_gain_readings(readings, vdd):
    if not readings:
        raise TrimError("no readings")
    for code, value in readings.items():
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
            raise TrimError(f"trim code {code!r} is not one of 0 to {CODES - 1}")
        if not is_number(value):
            raise TrimError(f"reading at trim code {code} is not a number: {value!r}")
    if not (isinstance(vdd, (int, float)) and 1.0 < vdd < 3.0):
        raise TrimError(f"supply {vdd!r} V is not a supply this part runs from")

    # a gap in the sweep can hide two out-of-window steps, so every code needs a reading
    missing = [code for code in range(CODES) if code not in readings]
    if missing:
        raise TrimError(f"the sweep has no reading at trim code {listed(missing)}; all {CODES} are needed")


def choose(readings, vdd, target=TARGET_FS_V):
    """Pick a trim code from {trim code: output at code 255} and the supply of the readings."""
    check_gain_readings(readings, vdd)

    # drop codes from the first clipped reading up
    codes = sorted(readings)
    clipped = [code for code in codes if readings[code] >= vdd - CLIP_MARGIN_V]
    judged = [code for code in codes if not clipped or code < clipped[0]]
    if len(judged) < 2:
        raise TrimError(f"fewer than two readings below the clip level of {vdd - CLIP_MARGIN_V:.3f} V")

    # every step between readings must raise full scale by 0.3% to 0.7% a code
    scale = {code: full_scale(readings[code]) for code in judged}
    if min(scale.values()) <= 0:
        raise TrimError("a full-scale reading is not positive")
    for low, high in zip(judged, judged[1:]):
        step = (scale[high] / scale[low]) ** (1.0 / (high - low)) - 1.0
        if not STEP_MIN <= step <= STEP_MAX:
            raise TrimError(f"trim step from code {low} to {high} moves full scale by {100 * step:.3f}% a code, "
                            f"outside {100 * STEP_MIN:.1f}% to {100 * STEP_MAX:.1f}%")

    # two neighbouring readings must bracket the target
    pairs = [(low, high) for low, high in zip(judged, judged[1:]) if high == low + 1 and scale[low] <= target <= scale[high]]
    if not pairs:
        raise TrimError(f"no two neighbouring readings bracket {target:.3f} V "
                        f"(full scale {min(scale.values()):.4f} to {max(scale.values()):.4f} V)")
    low, high = pairs[0]
    below, above = target - scale[low], scale[high] - target
    code = low if below <= above + TIE_V else high
    return TrimChoice(code, scale[code], low, high)


def bit_names(bits):
    names = [f"O{bit}" for bit in bits]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def offset_bit_fault(intercepts):
    """Name the offset bits that are stuck, inverted or out of order, judged by what each bit alone moves."""
    weights = []
    for bit in range(OFFSET_BITS):
        mask = 1 << bit
        changes = [intercepts[code | mask] - intercepts[code] for code in range(OFFSET_CODES) if not code & mask]
        weights.append(sum(changes) / len(changes))

    # A swapped bit still moves the output by at least one step, so half the smallest step marks a stuck bit.
    stuck = [bit for bit in range(OFFSET_BITS) if abs(weights[bit]) < OFFSET_STEP_MIN_V / 2]
    if stuck:
        verb = "does" if len(stuck) == 1 else "do"
        return f"offset bit{'s' if len(stuck) > 1 else ''} {bit_names(stuck)} {verb} not move the output (stuck, or not reaching the macro)"
    inverted = [bit for bit in range(OFFSET_BITS) if weights[bit] < 0]
    if inverted:
        verb = "lowers" if len(inverted) == 1 else "lower"
        return f"offset bit{'s' if len(inverted) > 1 else ''} {bit_names(inverted)} {verb} the output (inverted)"
    order = sorted(range(OFFSET_BITS), key=weights.__getitem__)
    misplaced = [bit for place, bit in enumerate(order) if place != bit]
    if misplaced:
        moved = " and ".join(f"{1e3 * weights[bit]:.3f}" for bit in sorted(misplaced))
        state = "are swapped" if len(misplaced) == 2 else "are out of order"
        return f"offset bits {bit_names(sorted(misplaced))} {state} (they move the output by {moved} mV)"
    return None


def choose_offset(readings, target=TARGET_INTERCEPT_V):
    """Pick an offset trim code from {offset code: (output at code 16, output at code 255)}."""
    if not readings:
        raise TrimError("no offset readings")
    for code, pair in readings.items():
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < OFFSET_CODES:
            raise TrimError(f"offset code {code!r} is not one of 0 to {OFFSET_CODES - 1}")
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise TrimError(f"reading at offset code {code} is not a pair of outputs at codes {LOW_CODE} and {HIGH_CODE}: {pair!r}")
        for dac_code, value in zip((LOW_CODE, HIGH_CODE), pair):
            if not is_number(value):
                raise TrimError(f"reading at offset code {code}, code {dac_code} is not a number: {value!r}")
    missing = [code for code in range(OFFSET_CODES) if code not in readings]
    if missing:
        raise TrimError(f"the offset sweep has no reading at offset code {listed(missing)}; all {OFFSET_CODES} are needed")

    # check every step of the intercept and of both readings
    # A stale V(255) alone moves the intercept by 255/239 of a step, inside the window, so each
    # reading is held to the window as well.
    intercepts = [intercept(*readings[code]) for code in range(OFFSET_CODES)]
    for low in range(OFFSET_CODES - 1):
        high = low + 1
        steps = (("the intercept", intercepts[high] - intercepts[low]),
                 (f"V({LOW_CODE})", readings[high][0] - readings[low][0]),
                 (f"V({HIGH_CODE})", readings[high][1] - readings[low][1]))
        for name, step in steps:
            if not OFFSET_STEP_MIN_V <= step <= OFFSET_STEP_MAX_V:
                reason = (f"offset step from code {low} to {high} moves {name} by {1e3 * step:.3f} mV, "
                          f"outside {1e3 * OFFSET_STEP_MIN_V:.1f} to {1e3 * OFFSET_STEP_MAX_V:.1f} mV")
                fault = offset_bit_fault(intercepts)
                raise TrimError(f"{fault}: {reason}" if fault else reason)

    # find two neighbouring codes that bracket the target
    pairs = [code for code in range(OFFSET_CODES - 1) if intercepts[code] <= target <= intercepts[code + 1]]
    if not pairs:
        raise TrimError(f"no two neighbouring offset codes bracket the intercept target of {1e3 * target:.3f} mV "
                        f"(intercept {1e3 * intercepts[0]:.3f} to {1e3 * intercepts[-1]:.3f} mV)")
    low = pairs[0]
    below, above = target - intercepts[low], intercepts[low + 1] - target
    code = low if below <= above + TIE_V else low + 1
    return OffsetChoice(code, intercepts[code], low, low + 1)


def two_point(offset_readings, gain_readings, vdd):
    """Trim the offset from {offset code: (V16, V255)} at gain code 32, then the gain from {gain code: V255}."""
    offset = choose_offset(offset_readings)
    check_gain_readings(gain_readings, vdd)

    # match the gain sweep to the offset sweep at gain code 32 and the chosen offset code
    read = gain_readings[GAIN_UNTRIMMED_CODE]
    expected = offset_readings[offset.code][1]
    if abs(read - expected) > GAIN_SWEEP_TOLERANCE_V:
        raise TrimError(f"gain sweep read at the wrong code or offset: it reads {read:.4f} V at trim code {GAIN_UNTRIMMED_CODE}, "
                        f"the offset sweep read {expected:.4f} V at offset code {offset.code}, "
                        f"more than {1e3 * GAIN_SWEEP_TOLERANCE_V:.1f} mV apart")

    return TwoPointTrim(offset, choose(gain_readings, vdd))
