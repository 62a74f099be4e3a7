"""Static linearity of a DAC transfer curve against the endpoint line of codes 8 and 255."""

import dataclasses
import math

LOW_CODE = 8
TOP_CODE = 255
CODES = 256
RANGE_V = 1.200


class LinearityError(ValueError):
    """The transfer curve cannot be judged."""


@dataclasses.dataclass
class Linearity:
    lsb_v: float
    dnl_lsb: list
    inl_lsb: list
    low_code_error_lsb: list
    offset_v: float
    full_scale_v: float
    tue_lsb: float

    @property
    def dnl_max(self):
        return max(abs(value) for value in self.dnl_lsb)

    @property
    def inl_max(self):
        return max(abs(value) for value in self.inl_lsb)

    @property
    def monotonic(self):
        return all(value > -1.0 for value in self.dnl_lsb)

    @property
    def low_code_error_max(self):
        return max(abs(value) for value in self.low_code_error_lsb)


def analyse(volts):
    """Judge 256 output voltages, code 0 first. DNL and INL cover codes 8 to 255; codes 0 to 7 are reported apart."""
    if len(volts) != CODES:
        raise LinearityError(f"expected {CODES} readings, got {len(volts)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in volts):
        raise LinearityError("a reading is not a finite number")
    lsb = (volts[TOP_CODE] - volts[LOW_CODE]) / (TOP_CODE - LOW_CODE)
    if lsb <= 0:
        raise LinearityError(f"code 255 is not above code 8 (LSB {lsb:.3g} V)")

    # endpoint line through codes 8 and 255
    line = [volts[LOW_CODE] + lsb * (code - LOW_CODE) for code in range(CODES)]
    inl = [(volts[code] - line[code]) / lsb for code in range(LOW_CODE, CODES)]
    dnl = [(volts[code] - volts[code - 1]) / lsb - 1.0 for code in range(LOW_CODE + 1, CODES)]
    low = [(volts[code] - line[code]) / lsb for code in range(LOW_CODE)]

    # total unadjusted error against the ideal 1.2 V range, in its own LSB
    ideal = RANGE_V / CODES
    tue = max(abs(volts[code] - code * ideal) for code in range(CODES)) / ideal
    return Linearity(lsb, dnl, inl, low, offset_v=line[0], full_scale_v=CODES * volts[TOP_CODE] / TOP_CODE, tue_lsb=tue)


def figures(result):
    return {"dnl_max_lsb": result.dnl_max, "inl_max_lsb": result.inl_max, "monotonic": int(result.monotonic),
            "low_code_error_lsb": result.low_code_error_max, "lsb_mv": result.lsb_v * 1e3,
            "offset_mv": result.offset_v * 1e3, "fs_v": result.full_scale_v, "tue_lsb": result.tue_lsb}
