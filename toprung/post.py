"""Figures from the files that a bench deck wrote into its run folder."""

import argparse
import bisect
import glob
import os
import sys
from pathlib import Path

from . import linearity, measure, sequence

LSB_V = 1.2 / 256


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(place)


def emit(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def staircase(rows, steps):
    """The output at the end of each dwell of a code sequence, {code: volts}, interpolated between time points."""
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise measure.MeasureError("the waveform's times do not rise")
    readings = {}
    for code, start, end in steps.reading_windows():
        moment = (start + end) / 2
        index = bisect.bisect_left(times, moment)
        if index < len(times) and times[index] == moment:
            readings[code] = rows[index][1]
            continue
        if index == 0 or index == len(times):
            raise measure.MeasureError(f"no samples around {moment:g} s, the reading of code {code}")
        (time0, value0), (time1, value1) = rows[index - 1][:2], rows[index][:2]
        readings[code] = value0 + (value1 - value0) * (moment - time0) / (time1 - time0)
    return readings


def linearity_figures(arguments):
    readings = staircase(measure.read_table(folder() / arguments.file, 2), sequence.LINEARITY)
    emit(linearity.figures(linearity.analyse([readings[code] for code in range(linearity.CODES)])))


def ladder_figures(arguments):
    volts = [row[1] for row in measure.read_table(folder() / arguments.file, 2)]
    emit(linearity.figures(linearity.analyse(volts)))


def settling_figures(arguments):
    """The first edge is the 0 to 255 step and the second the step back; later edges add to the worst cases."""
    rows = measure.read_table(folder() / arguments.file, 4)
    times = [row[0] for row in rows]
    out = [row[1] for row in rows]
    vref = [row[3] for row in rows]
    try:
        edges = [float(edge) for edge in arguments.edges.split(",")]
    except ValueError as error:
        raise measure.MeasureError(f"can't read the edges '{arguments.edges}'") from error
    if len(edges) < 2 or any(later <= earlier for earlier, later in zip(edges, edges[1:])) or arguments.stop <= edges[-1]:
        raise measure.MeasureError(f"edges {arguments.edges} and stop {arguments.stop:g} must rise, with two edges at least")

    def final_before(moment, values):
        settled = [value for time, value in zip(times, values) if moment - 20e-9 <= time < moment]
        if not settled:
            raise measure.MeasureError(f"no samples just before {moment:g} s")
        return sum(settled) / len(settled)

    def window(start, stop, values):
        pairs = [(time, value) for time, value in zip(times, values) if start <= time < stop]
        return [pair[0] for pair in pairs], [pair[1] for pair in pairs]

    # judge every edge against the level just before the next one
    ends = edges[1:] + [arguments.stop]
    settle, overshoot, recovery, excursion = [], [], [], []
    for edge, end in zip(edges, ends):
        out_final, ref_final = final_before(end, out), final_before(end, vref)
        edge_t, edge_out = window(edge, end, out)
        ref_t, ref_v = window(edge, end, vref)
        settle.append(measure.settling_time(edge_t, edge_out, edge, out_final, LSB_V / 2))
        overshoot.append(measure.overshoot(edge_t, edge_out, edge, edge_t[-1], final_before(edge, out), out_final))
        recovery.append(measure.settling_time(ref_t, ref_v, edge, ref_final, LSB_V / 4))
        excursion.append(measure.excursion(ref_t, ref_v, edge, ref_t[-1], ref_final))
    emit({"rise_ns": 1e9 * settle[0], "fall_ns": 1e9 * settle[1],
          "overshoot_mv": 1e3 * max(overshoot), "vref_recovery_ns": 1e9 * max(recovery),
          "vref_excursion_mv": 1e3 * max(excursion)})


def function_figures(arguments):
    emit(function_error(staircase(measure.read_table(folder() / arguments.file, 2), sequence.FUNCTION)))


def function_error(readings):
    """Largest error of the visited codes from 8 up against the line through codes 8 and 255, in LSB."""
    if linearity.LOW_CODE not in readings or linearity.TOP_CODE not in readings:
        raise measure.MeasureError("the sequence must visit codes 8 and 255")
    low, top = readings[linearity.LOW_CODE], readings[linearity.TOP_CODE]
    lsb = (top - low) / (linearity.TOP_CODE - linearity.LOW_CODE)
    if lsb <= 0:
        raise measure.MeasureError(f"code 255 reads {top:.4f} V, not above code 8 at {low:.4f} V")
    errors = {code: (value - low) / lsb - (code - linearity.LOW_CODE) for code, value in readings.items()}
    judged = [abs(error) for code, error in errors.items() if code >= linearity.LOW_CODE]
    return {"max_error_lsb": max(judged), "out_code255_v": top, "out_code0_mv": 1e3 * readings.get(0, float("nan"))}


def startup_figures(arguments):
    final = measure.read_table(folder() / arguments.final, 2)[-1][1]
    if abs(final - arguments.expect) > arguments.tolerance:
        raise measure.MeasureError(f"the trimmed output at code 128 is {final:.4f} V, not within {arguments.tolerance} V of {arguments.expect} V")
    rows = measure.read_table(folder() / arguments.file, 2)
    times, values = [row[0] for row in rows], [row[1] for row in rows]
    results = {}
    for name, start, stop in (("ramp_us", 0.0, arguments.down), ("release_us", arguments.release, times[-1])):
        pairs = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
        results[name] = 1e6 * measure.settling_time([pair[0] for pair in pairs], [pair[1] for pair in pairs], start, final, LSB_V / 2)
    results["time_us"] = max(results.values())
    results["final_v"] = final
    emit(results)


# loops of the stability bench: the reference loop at ladder codes 0, 85 and 255, the output loop at 8, 85
# and 255, each at trim codes 0, 31 and 63
STABILITY_LOOPS = tuple(f"{loop}_t{trim}_c{code}" for trim in (0, 31, 63)
                        for loop, codes in (("ref", (0, 85, 255)), ("out", (8, 85, 255))) for code in codes)


def stability_figures(arguments):
    worst = {}
    expected = [name for name in arguments.loops.split(",") if name]
    if not expected:
        raise measure.MeasureError("no loops are listed")
    found = {Path(path).name[len("loop_"):-len("_v.txt")] for path in glob.glob(str(folder() / "loop_*_v.txt"))}
    missing = [name for name in expected if name not in found]
    if missing:
        raise measure.MeasureError(f"no loop gain for {', '.join(missing)}")
    unlisted = sorted(found - set(expected))
    if unlisted:
        raise measure.MeasureError(f"loop gains that are not listed: {', '.join(unlisted)}")
    for name in expected:
        voltage_file = str(folder() / f"loop_{name}_v.txt")
        loop = name.split("_")[0]
        voltage = measure.read_table(voltage_file, 6)
        current = measure.read_table(voltage_file.replace("_v.txt", "_i.txt"), 6)
        if len(voltage) != len(current):
            raise measure.MeasureError(f"{name}: the two injections have different frequency points")
        frequencies = [row[0] for row in voltage]
        gains = []
        for v_row, i_row in zip(voltage, current):
            # columns: frequency, re/im of the driver side, frequency, re/im of the load side
            driver, load = complex(v_row[1], v_row[2]), complex(v_row[4], v_row[5])
            from_driver, total = complex(i_row[1], i_row[2]), complex(i_row[4], i_row[5])
            gains.append(measure.loop_gain(-driver / load, -from_driver / total))
        margin, crossing = measure.phase_margin(frequencies, gains)
        print(f"{name}_pm_deg = {margin:.4g}")
        print(f"{name}_crossover_mhz = {crossing / 1e6:.4g}")
        worst[loop] = min(worst.get(loop, 180.0), margin)
    for loop, margin in worst.items():
        print(f"{loop}_pm_deg = {margin:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, run, file=None, times=(), **values):
        sub = commands.add_parser(name)
        if file:
            sub.add_argument("--file", default=file)
        for option in times:
            sub.add_argument(f"--{option}", type=float, required=True)
        for option, default in values.items():
            sub.add_argument(f"--{option}", type=type(default), default=default)
        sub.set_defaults(run=run)

    command("linearity", linearity_figures, "linearity.txt")
    command("ladder", ladder_figures, "ladder.txt")
    command("function", function_figures, "function.txt")
    command("settling", settling_figures, "settling.txt", times=("stop",), edges="")
    command("startup", startup_figures, "startup.txt", times=("down", "release"), final="startup_final.txt", expect=0.6, tolerance=0.03)
    command("stability", stability_figures, loops=",".join(STABILITY_LOOPS))
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (measure.MeasureError, linearity.LinearityError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
