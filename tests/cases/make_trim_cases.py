#!/usr/bin/env python3
"""Write the trim procedure's test cases: readings of the output at code 255 against trim code."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
TARGET_V255 = 1.2 * 255 / 256


def output(code, error, taps=(179, 63, 561)):
    """Code-255 output of a part whose untrimmed full scale is off by error, on evenly spaced taps."""
    bottom, steps, total = taps
    middle = (bottom + steps / 2) / total
    return TARGET_V255 * (1 + error) * middle / ((bottom + steps - code) / total)


def write(name, expect, about, readings, vdd=1.8):
    lines = [f"# {about}", f"# expect: {expect}", f"# vdd: {vdd}", "trim_code,v255"]
    lines += [f"{code},{value:.6f}" for code, value in readings]
    (HERE / f"trim_{name}.csv").write_text("\n".join(lines) + "\n")


def sweep(error):
    return [(code, output(code, error)) for code in range(64)]


def main():
    write("nominal", "code 31", "nominal part, whole sweep", sweep(0.0))
    write("low_part", "code 57", "part 12% low, whole sweep", sweep(-0.12))
    readings = [(code, min(value, 1.62)) for code, value in sweep(0.10)]
    readings = [(code, 1.62 if code >= 59 else value) for code, value in readings]
    write("clipped_top", "code 10", "part 10% high whose output clips at 1.62 V from trim code 59", readings)
    readings = sweep(0.0)
    readings[31] = (31, readings[30][1])
    write("repeated_reading", "fail", "stale tester: the reading at code 31 repeats code 30", readings)
    write("half_scale", "fail", "sweep read from the ladder node, half the output", [(code, value / 2) for code, value in sweep(0.0)])
    write("out_of_range_high", "fail", "part 25% high, no code reaches down to 1.200 V", sweep(0.25))
    write("out_of_range_low", "fail", "part 20% low, no code reaches up to 1.200 V", sweep(-0.20))
    below, above = TARGET_V255 * (1 - 0.0024), TARGET_V255 * (1 + 0.0024)
    write("tie_ascending", "code 20", "exact tie between codes 20 and 21, readings in rising order",
          [(code, below * 1.0048 ** (code - 20)) for code in range(16, 20)] + [(20, below), (21, above)])
    write("tie_descending", "code 20", "exact tie between codes 20 and 21, readings in falling order",
          [(21, above), (20, below)] + [(code, below * 1.0048 ** (code - 20)) for code in range(19, 15, -1)])
    write("near_upper", "code 21", "code 21 nearer by 0.1 mV",
          [(19, below / 1.0048), (20, below - 0.0001), (21, above)])
    write("near_lower", "code 20", "code 20 nearer by 0.1 mV",
          [(20, below), (21, above + 0.0001), (22, (above + 0.0001) * 1.0048)])
    print(f"wrote trim cases to {HERE}")


if __name__ == "__main__":
    main()
