"""Production trim: pick the gain trim code from full-scale readings taken at 27 C and 1.8 V."""

import dataclasses
import math

TARGET_FS_V = 1.200
CODES = 64
STEP_MIN = 0.003
STEP_MAX = 0.007
CLIP_MARGIN_V = 0.25
TIE_V = 1e-9


class TrimError(ValueError):
    """The part fails trim; the message gives the reason."""


@dataclasses.dataclass
class TrimChoice:
    code: int
    full_scale_v: float
    below: int
    above: int


def full_scale(v255):
    """Full scale from the output at code 255, so that an output offset counts as error."""
    return 256.0 * v255 / 255.0


def choose(readings, vdd, target=TARGET_FS_V):
    """Pick a trim code from {trim code: output at code 255} and the supply of the readings."""
    if not readings:
        raise TrimError("no readings")
    for code, value in readings.items():
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
            raise TrimError(f"trim code {code!r} is not one of 0 to {CODES - 1}")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise TrimError(f"reading at trim code {code} is not a number: {value!r}")
    if not (isinstance(vdd, (int, float)) and 1.0 < vdd < 3.0):
        raise TrimError(f"supply {vdd!r} V is not a supply this part runs from")

    # a gap in the sweep can hide two out-of-window steps, so every code needs a reading
    missing = [code for code in range(CODES) if code not in readings]
    if missing:
        listed = ", ".join(map(str, missing[:8])) + (" and more" if len(missing) > 8 else "")
        raise TrimError(f"the sweep has no reading at trim code {listed}; all {CODES} are needed")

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
