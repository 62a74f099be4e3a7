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
    rows = measure.read_table(folder() / arguments.file, 2)
    readings = staircase(rows, sequence.LINEARITY)
    emit(linearity.figures(linearity.analyse([readings[code] for code in range(linearity.CODES)])))
    emit(low_steps(rows, sequence.LINEARITY, readings))


def low_steps(rows, steps, readings):
    """Settling of each step out of code 0 in the lead, to half an LSB of the code's own staircase reading, in ns.

    A step that has not settled by the end of its dwell reads its whole dwell, which is a lower bound.
    """
    times = [row[0] for row in rows]
    results = {}
    for previous, code, start, end in steps.lead_steps():
        if previous != 0 or code == 0:
            continue
        pairs = [(time, row[1]) for time, row in zip(times, rows) if start <= time < end]
        if len(pairs) < 2:
            raise measure.MeasureError(f"no samples in the step from code 0 to {code} at {start:g} s")
        final = readings[code]
        if abs(pairs[-1][1] - final) > LSB_V / 2:
            print(f"the step from code 0 to {code} is still {1e3 * (pairs[-1][1] - final):+.3f} mV from its level "
                  f"after {1e9 * (end - start):.0f} ns", flush=True)
            settled = end - start
        else:
            settled = measure.settling_time([pair[0] for pair in pairs], [pair[1] for pair in pairs], start, final, LSB_V / 2)
        results[f"low_step_{code}_ns"] = 1e9 * settled
    if not results:
        raise measure.MeasureError("the sequence has no step out of code 0")
    results["low_step_worst_ns"] = max(results.values())
    return results


def ladder_figures(arguments):
    volts = [row[1] for row in measure.read_table(folder() / arguments.file, 2)]
    emit(linearity.figures(linearity.analyse(volts)))


def settling_figures(arguments):
    """The first edge is the 0 to 255 step and the second the step back; later edges add to the worst cases.

    Edges given for the 0.6 V range are judged in its own LSB, and their figures carry g1 in their names.
    """
    rows = measure.read_table(folder() / arguments.file, 4)
    emit(settling(rows, arguments.edges, arguments.stop, arguments.codes, LSB_V))
    if arguments.g1_edges:
        if arguments.g1_stop is None or not arguments.g1_codes:
            raise measure.MeasureError("edges in the 0.6 V range need their stop and codes too")
        if float(arguments.g1_edges.split(",")[0]) <= arguments.stop:
            raise measure.MeasureError("the edges in the 0.6 V range must follow the stop of the 1.2 V range")
        low_range = settling(rows, arguments.g1_edges, arguments.g1_stop, arguments.g1_codes, LSB_V / 2)
        emit({name.replace("_ns", "_g1_ns").replace("_mv", "_g1_mv"): value for name, value in low_range.items()})


def settling(rows, edges_text, stop, codes_text, lsb):
    times = [row[0] for row in rows]
    out = [row[1] for row in rows]
    vref = [row[3] for row in rows]
    try:
        edges = [float(edge) for edge in edges_text.split(",")]
    except ValueError as error:
        raise measure.MeasureError(f"can't read the edges '{edges_text}'") from error
    if len(edges) < 2 or any(later <= earlier for earlier, later in zip(edges, edges[1:])) or stop <= edges[-1]:
        raise measure.MeasureError(f"edges {edges_text} and stop {stop:g} must rise, with two edges at least")

    def final_before(moment, values):
        settled = [value for time, value in zip(times, values) if moment - 20e-9 <= time < moment]
        if not settled:
            raise measure.MeasureError(f"no samples just before {moment:g} s")
        return sum(settled) / len(settled)

    def window(start, stop, values):
        pairs = [(time, value) for time, value in zip(times, values) if start <= time < stop]
        return [pair[0] for pair in pairs], [pair[1] for pair in pairs]

    try:
        codes = [int(code) for code in codes_text.split(",")]
    except ValueError as error:
        raise measure.MeasureError(f"can't read the codes '{codes_text}'") from error
    if len(codes) != len(edges) + 1 or any(not 0 <= code <= 255 for code in codes) or any(a == b for a, b in zip(codes, codes[1:])):
        raise measure.MeasureError(f"codes {codes_text} must give the code before the first edge and a new code after each")

    # judge every edge against the level just before the next one
    ends = edges[1:] + [stop]
    settle, overshoot, recovery, excursion = [], [], [], []
    initial = final_before(edges[0], out)
    check_level(initial, codes[0], edges[0], lsb)
    for edge, end, before, after in zip(edges, ends, codes, codes[1:]):
        out_final, ref_final = final_before(end, out), final_before(end, vref)
        check_level(out_final, after, end, lsb)
        if (out_final - initial) * (after - before) <= 0:
            raise measure.MeasureError(f"OUT moves from {initial:.4f} to {out_final:.4f} V on the step from code {before} to {after}")
        initial = out_final
        edge_t, edge_out = window(edge, end, out)
        ref_t, ref_v = window(edge, end, vref)
        settle.append(measure.settling_time(edge_t, edge_out, edge, out_final, lsb / 2))
        overshoot.append(measure.overshoot(edge_t, edge_out, edge, edge_t[-1], final_before(edge, out), out_final))
        recovery.append(measure.settling_time(ref_t, ref_v, edge, ref_final, LSB_V / 4))
        excursion.append(measure.excursion(ref_t, ref_v, edge, ref_t[-1], ref_final))
    return {"rise_ns": 1e9 * settle[0], "fall_ns": 1e9 * settle[1],
            "overshoot_mv": 1e3 * max(overshoot), "vref_recovery_ns": 1e9 * max(recovery),
            "vref_excursion_mv": 1e3 * max(excursion)}


# A settled level must lie within 5% of full scale of its code's ideal level. That holds a trimmed part
# with its drift and output offset, and fails an output that is stuck, inverted or on the wrong code.
LEVEL_TOLERANCE_V = 0.06


def check_level(value, code, moment, lsb=LSB_V):
    if abs(value - code * lsb) > LEVEL_TOLERANCE_V:
        raise measure.MeasureError(f"OUT reads {value:.4f} V before {moment:g} s, not within {1e3 * LEVEL_TOLERANCE_V:.0f} mV "
                                   f"of code {code} at {code * lsb:.4f} V")


def function_figures(arguments):
    """Figures of the 1.2 V range under their own names, and of the 0.6 V range with g1 in them."""
    rows = measure.read_table(folder() / arguments.file, 4)
    readings = staircase(rows, sequence.FUNCTION)
    high = 1 << sequence.RANGE_BIT
    emit(function_error({code: value for code, value in readings.items() if code < high}))
    low_range = function_error({code - high: value for code, value in readings.items() if code >= high})
    emit({name.replace("_lsb", "_g1_lsb").replace("_mv", "_g1_mv").replace("_v", "_g1_v"): value for name, value in low_range.items()})
    emit(glitches(rows, sequence.FUNCTION, sequence.CARRIES))
    emit(glitches(rows, sequence.FUNCTION, sequence.RANGE_CARRIES, lsb=LSB_V / 2, tag="_g1"))


def glitches(rows, steps, carries, lsb=LSB_V, tag=""):
    """OUT outside the band between the levels before and after each carry, and VREF's largest move from its level before it.

    The peak is in LSB, the impulse (the area outside the band) in mV ns and VREF in mV; the worst of each is printed too.
    """
    times = [row[0] for row in rows]
    out = [row[1] for row in rows]
    vref = [row[3] for row in rows]
    edges = steps.edges(carries)
    if len(edges) < 2 * len(carries):
        raise measure.MeasureError(f"the sequence takes {len(edges)} carries, not each of {len(carries)} both ways")

    def level(values, end):
        settled = [value for time, value in zip(times, values) if end - steps.read_s <= time < end]
        if not settled:
            raise measure.MeasureError(f"no samples just before {end:g} s")
        return sum(settled) / len(settled)

    results, worst = {}, {f"glitch{tag}_peak_lsb": 0.0, f"glitch{tag}_impulse_mvns": 0.0, f"glitch{tag}_vref_mv": 0.0}
    for previous, code, start, end in edges:
        low, high = sorted((level(out, start), level(out, end)))
        window = [(time, value, ref) for time, value, ref in zip(times, out, vref) if start <= time < end]
        if len(window) < 2:
            raise measure.MeasureError(f"no samples after the step from {previous} to {code} at {start:g} s")
        outside = [max(value - high, low - value, 0.0) for _, value, _ in window]
        impulse = sum(0.5 * (first + second) * (later[0] - earlier[0])
                      for first, second, earlier, later in zip(outside, outside[1:], window, window[1:]))
        ref_before = level(vref, start)
        name = f"glitch{tag}_{previous & 255}_{code & 255}"
        found = {"peak_lsb": max(outside) / lsb, "impulse_mvns": 1e12 * impulse,
                 "vref_mv": 1e3 * max(abs(ref - ref_before) for _, _, ref in window)}
        for key, value in found.items():
            results[f"{name}_{key}"] = value
            worst[f"glitch{tag}_{key}"] = max(worst[f"glitch{tag}_{key}"], value)
    return {**results, **worst}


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
# and 255, each at trim codes 0, 31 and 63, and the output loop in the 0.6 V range (outg1) at the trimmed codes
STABILITY_LOOPS = tuple(f"{loop}_t{trim}_c{code}" for trim in (0, 31, 63)
                        for loop, codes in (("ref", (0, 85, 255)), ("out", (8, 85, 255))) for code in codes) + \
    tuple(f"outg1_c{code}" for code in (8, 255))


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
    arguments.file = arguments.state
    state_figures(arguments)


# A working operating point has every ladder switch gate at a rail, VREF well away from the
# reference's zero-current state at 0 V and from VDD, and OUT at its code. ngspice's transient
# fallback can end with a driver latch at mid-supply or the reference in its zero-current state.
# The VREF window is wide, because the benches force trim codes 0 and 63 (0.49 to 0.69 V) and a
# faulty reference must still give its figures rather than stop the run.
GATE_LIMIT_V = 0.05
VREF_RANGE_V = (0.3, 0.9)
OUT_LIMIT_V = 0.06


def state_figures(arguments):
    """Judge the operating points that a bench recorded: code, VREF, OUT and the eighteen switch gates in each row."""
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError("SIGNOFF_VDD is not set to a supply") from error
    rows = measure.read_table(folder() / arguments.file, 22)
    gate, out = 0.0, 0.0
    vrefs = []
    for row in rows:
        code, vref, output, gates = row[1], row[2], row[3], row[4:]
        # a code from 256 up is a point in the 0.6 V range, where OUT is VREF code / 256
        gain = 2
        if code >= 256:
            code, gain = code - 256, 1
        worst_gate = max(min(abs(value), abs(supply - value)) for value in gates)
        error = abs(output - gain * vref * code / 256)
        if worst_gate > GATE_LIMIT_V or not VREF_RANGE_V[0] <= vref <= VREF_RANGE_V[1] or error > OUT_LIMIT_V:
            raise measure.MeasureError(f"an operating point at code {code:g} is not the working one: a switch gate "
                                       f"{1e3 * worst_gate:.0f} mV from its rail, VREF {vref:.4f} V, OUT {output:.4f} V")
        gate, out = max(gate, worst_gate), max(out, error)
        vrefs.append(vref)
    emit({"state_points": len(rows), "state_gate_mv": 1e3 * gate, "state_vref_low_v": min(vrefs),
          "state_vref_high_v": max(vrefs), "state_out_mv": 1e3 * out})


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
        return sub

    command("linearity", linearity_figures, "linearity.txt")
    command("ladder", ladder_figures, "ladder.txt")
    command("function", function_figures, "function.txt")
    settle = command("settling", settling_figures, "settling.txt", times=("stop",), edges="", codes="")
    settle.add_argument("--g1-edges", default="")
    settle.add_argument("--g1-stop", type=float, default=None)
    settle.add_argument("--g1-codes", default="")
    command("startup", startup_figures, "startup.txt", times=("down", "release"), final="startup_final.txt", expect=0.6, tolerance=0.03)
    command("stability", stability_figures, loops=",".join(STABILITY_LOOPS), state="state.txt")
    command("state", state_figures, "state.txt")
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (measure.MeasureError, linearity.LinearityError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
