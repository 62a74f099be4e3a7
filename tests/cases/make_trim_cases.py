#!/usr/bin/env python3
"""Write the trim procedure's test cases: readings of the output at code 255 against trim code."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
TARGET_V255 = 1.2 * 255 / 256
CLIP_V = 1.8 - 0.25

# code 255 readings of 1.1925 and 1.198125 V lie exactly 2.8125 mV either side of the target
TIE_LOW_V = 1.1925
TIE_HIGH_V = 1.198125


def output(code, error, taps=(179, 63, 561)):
    """Code-255 output of a part whose untrimmed full scale is off by error, on evenly spaced taps."""
    bottom, steps, total = taps
    middle = (bottom + steps / 2) / total
    return TARGET_V255 * (1 + error) * middle / ((bottom + steps - code) / total)


def write(name, expect, about, readings, vdd=1.8, reason=None):
    lines = [f"# {about}", f"# expect: {expect}"]
    if reason:
        lines.append(f"# reason: {reason}")
    lines += [f"# vdd: {vdd}", "trim_code,v255"]
    lines += [f"{code},{value:.7f}" for code, value in readings]
    (HERE / f"trim_{name}.csv").write_text("\n".join(lines) + "\n")


def sweep(error):
    return [(code, output(code, error)) for code in range(64)]


def geometric(steps, anchor=36.4, value=TARGET_V255):
    """Readings that rise by steps[code] from each code to the next and cross value at the code anchor."""
    levels = [1.0]
    for code in range(63):
        levels.append(levels[-1] * (1 + steps.get(code, 0.005)))
    whole = int(anchor)
    scale = value / (levels[whole] * (1 + steps.get(whole, 0.005)) ** (anchor - whole))
    return [(code, scale * level) for code, level in enumerate(levels)]


def tie_sweep(low=TIE_LOW_V, high=TIE_HIGH_V):
    """Codes 20 and 21 read low and high, the others rise by 0.47% a code from them."""
    return [(code, low * 1.0047 ** (code - 20) if code <= 20 else high * 1.0047 ** (code - 21)) for code in range(64)]


def clipped(level, glitch=None):
    """A sweep that trims at code 10 and reads level at code 56 and the clip level above it."""
    readings = geometric({}, anchor=10.4)[:56] + [(56, level)] + [(code, CLIP_V) for code in range(57, 64)]
    if glitch:
        readings[glitch] = (glitch, 1.50)
    return readings


def main():
    # parts from the tap model
    write("nominal", "code 31", "nominal part, whole sweep", sweep(0.0))
    write("low_part", "code 57", "part 12% low, whole sweep", sweep(-0.12))
    readings = [(code, min(value, 1.62)) for code, value in sweep(0.10)]
    readings = [(code, 1.62 if code >= 59 else value) for code, value in readings]
    write("clipped_top", "code 10", "part 10% high whose output clips at 1.62 V from trim code 59", readings)
    readings = sweep(0.0)
    readings[31] = (31, readings[30][1])
    write("repeated_reading", "fail", "stale tester: the reading at code 31 repeats code 30", readings, reason="trim step")
    write("half_scale", "fail", "sweep read from the ladder node, half the output",
          [(code, value / 2) for code, value in sweep(0.0)], reason="bracket")
    write("out_of_range_high", "fail", "part 25% high, no code reaches down to 1.200 V", sweep(0.25), reason="bracket")
    write("out_of_range_low", "fail", "part 20% low, no code reaches up to 1.200 V", sweep(-0.20), reason="bracket")

    # ties and near ties between codes 20 and 21
    write("tie_ascending", "code 20", "exact tie between codes 20 and 21, readings in rising order", tie_sweep())
    write("tie_descending", "code 20", "exact tie between codes 20 and 21, readings in falling order", tie_sweep()[::-1])
    write("near_upper", "code 21", "code 21 nearer by 0.1 mV", tie_sweep(low=TIE_LOW_V - 0.0001))
    write("near_lower", "code 20", "code 20 nearer by 0.1 mV", tie_sweep(high=TIE_HIGH_V + 0.0001)[::-1])

    # the target read exactly at either end of the sweep
    write("target_at_first", "code 0", "code 0 reads the target exactly", geometric(dict.fromkeys(range(63), 0.004), anchor=0))
    write("target_at_last", "code 63", "code 63 reads the target exactly", geometric({}, anchor=63))

    # missing readings
    readings = geometric({30: 0.002, 31: 0.008})
    write("missing_middle", "fail", "no reading at code 31, whose neighbours step by 0.2% and 0.8%",
          readings[:31] + readings[32:], reason="no reading at trim code 31")
    write("missing_first", "fail", "no reading at code 0", geometric({})[1:], reason="no reading at trim code 0")
    write("missing_last", "fail", "no reading at code 63", geometric({})[:-1], reason="no reading at trim code 63")

    # one step at either side of the window
    for percent, expect in (("0.29", "fail"), ("0.31", "code 36"), ("0.69", "code 36"), ("0.71", "fail")):
        write(f"step_{percent.replace('.', 'p')}", expect, f"the step from code 40 to 41 is {percent}%",
              geometric({40: float(percent) / 100}), reason="trim step from code 40 to 41" if expect == "fail" else None)
    write("step_first_0p71", "fail", "the step from code 0 to 1 is 0.71%", geometric({0: 0.0071}),
          reason="trim step from code 0 to 1")
    write("step_last_0p29", "fail", "the step from code 62 to 63 is 0.29%", geometric({62: 0.0029}),
          reason="trim step from code 62 to 63")

    # either side of the clip level, 0.25 V below the 1.8 V supply
    write("clip_below", "fail", "code 56 reads 0.1 mV below the clip level, so its step of 3.9% is judged",
          clipped(CLIP_V - 0.0001), reason="trim step from code 55 to 56")
    write("clip_at", "code 10", "code 56 reads the clip level, so it is clipped with every code above it", clipped(CLIP_V))
    write("clip_glitch", "code 10", "clipped from code 56, and code 60 reads below the clip level again",
          clipped(1.62, glitch=60))
    print(f"wrote trim cases to {HERE}")


if __name__ == "__main__":
    main()
