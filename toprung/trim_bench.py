"""Trim testbench: read full scale at every trim code at 1.8 V and 27 C, pick the code, judge the result."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, post, sequence, trim

ROOT = Path(__file__).resolve().parent.parent
UNTRIMMED_CODE = 32
TRIM_SUPPLY_V = 1.8
REPEAT_LIMIT_V = 0.5e-3


# ngspice writes some errors, such as an unknown vector in an echo, to stderr
FAILURE = re.compile(r"^\s*(Error|error:|Fatal)|simulation\(s\) aborted|Timestep too small|no such (command|variable|vector)")


class BenchError(RuntimeError):
    """A simulation of the trim testbench failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this under signoff")
    return value


def write_top_level(folder):
    """Copy the top level into the run folder without its includes, since the cells come from signoff's netlist."""
    top = re.sub(r"(?im)^\.include.*$", "", (ROOT / "cells" / "toprung_dac.sp").read_text())
    (folder / "toprung_dac.sp").write_text(top)


def circuit(folder, trim_sources, offset_sources, code_sources):
    """The netlist of one deck; every deck keeps the same devices in the same order, so a mismatch draw is the same."""
    write_top_level(folder)
    inputs = (ROOT / "benches" / "dut.inc").read_text()
    inputs, count = re.subn(r"(?m)^VT(\d) t(\d)s 0 0$", lambda match: trim_sources[int(match[1])], inputs)
    if count != 6:
        raise BenchError("benches/dut.inc no longer has the six trim sources VT0 to VT5")
    inputs, count = re.subn(r"(?m)^VO(\d) o(\d)s 0 (0|\{vdd\})$", lambda match: offset_sources[int(match[1])], inputs)
    if count != 5:
        raise BenchError("benches/dut.inc no longer has the five offset trim sources VO0 to VO4")
    (folder / "inputs.inc").write_text(inputs)
    return "\n".join([f".include {environment('SIGNOFF_HEADER')}",
                      f".include {environment('SIGNOFF_NETLIST')}",
                      ".include toprung_dac.sp",
                      ".include inputs.inc",
                      "XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac",
                      "VRAMP vramp 0 0",
                      "VPD pds 0 0",
                      *code_sources])


def levels(prefix, node, code, bits, supply):
    return {bit: f"{prefix}{bit} {node}{bit}s 0 {supply * ((code >> bit) & 1):.6g}" for bit in range(bits)}


def simulate(folder, name, netlist, control, title="toprung trim"):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}, {name}\n{netlist}\n.control\n{control}\n.endc\n.end\n")
    print(f"running {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {deck.name}: {errors[:2] or done.returncode}")
    return done.stdout


def read_values(text, prefix):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*{prefix}_(\w+) = (\S+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def sweep(folder, name, steps, trim_sources, offset_sources, code_sources):
    """Readings of one staircase at 1.8 V and 27 C, {step code: volts}."""
    control = "\n".join([f"alter vsup dc = {TRIM_SUPPLY_V}", "option temp = 27",
                         *[f"option {option} = {value}" for option, value in steps.options],
                         "save v(out)", f"tran {steps.step_s:.9g} {steps.stop_s:.9g}", f"wrdata {name}.txt v(out)"])
    simulate(folder, name, circuit(folder, trim_sources, offset_sources, code_sources), control)
    readings = post.staircase(measure.read_table(folder / f"{name}.txt", 2), steps)
    if sorted(readings) != sorted(steps.codes):
        raise BenchError(f"the {name} staircase gave {len(readings)} readings, not {len(steps.codes)}")
    return readings


def refused(refusal):
    # A TrimError here is production test refusing the part, not a failed run: the sweeps are whole and finite.
    print(f"trim refused: {refusal}", flush=True)
    print("trim_accepted = 0")
    return 0


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner_vdd = float(environment("SIGNOFF_VDD"))
    supply = f"{TRIM_SUPPLY_V}"

    # read codes 16 and 255 at every offset code with the gain trim at its untrimmed code
    # Each operating point would be solved from scratch in ngspice's HSPICE mode, so the
    # readings are staircases in time.
    steps = sequence.OFFSET
    shift = sequence.CODE_SHIFT
    offset_sources = {bit: f"VO{bit} o{bit}s 0 pwl({steps.pwl(bit, high=supply)})" for bit in range(5)}
    code_sources = [f"VP{bit} d{bit}p 0 pwl({steps.pwl(bit + shift, high=supply)})" for bit in range(8)]
    stepped = sweep(folder, "offsets", steps, levels("VT", "t", trim.GAIN_UNTRIMMED_CODE, 6, TRIM_SUPPLY_V),
                    offset_sources, code_sources)
    offset_readings = {offset: (stepped[trim.LOW_CODE << shift | offset], stepped[trim.HIGH_CODE << shift | offset])
                       for offset in range(trim.OFFSET_CODES)}

    # Print the sweeps' ends as figures, since a refused part has no other analog figure and
    # signoff takes a count that every sample repeats as a sign that mismatch does not act.
    intercepts = {offset: trim.intercept(*pair) for offset, pair in offset_readings.items()}
    print(f"offset_sweep_code0_mv = {1e3 * intercepts[0]:.6g}")
    print(f"offset_sweep_code31_mv = {1e3 * intercepts[trim.OFFSET_CODES - 1]:.6g}")
    print(f"intercept_untrimmed_mv = {1e3 * intercepts[trim.OFFSET_UNTRIMMED_CODE]:.6g}")
    try:
        offset = trim.choose_offset(offset_readings)
    except trim.TrimError as refusal:
        return refused(refusal)
    print(f"offset code {offset.code}, bracket {offset.below} to {offset.above}", flush=True)

    # read code 255 at every gain code with that offset code
    steps = sequence.TRIM
    trim_sources = {bit: f"VT{bit} t{bit}s 0 pwl({steps.pwl(bit, high=supply)})" for bit in range(6)}
    full = [f"VP{bit} d{bit}p 0 {supply}" for bit in range(8)]
    gain_readings = sweep(folder, "readings", steps, trim_sources, levels("VO", "o", offset.code, 5, TRIM_SUPPLY_V), full)
    print(f"sweep_code0_v = {gain_readings[0]:.6g}")
    print(f"sweep_code63_v = {gain_readings[trim.CODES - 1]:.6g}")
    try:
        offset, gain = trim.two_point(offset_readings, gain_readings, TRIM_SUPPLY_V)
    except trim.TrimError as refusal:
        return refused(refusal)
    print(f"trim code {gain.code}, bracket {gain.below} to {gain.above}", flush=True)

    # judge the trimmed part at the corner's supply, at 1.62 and 1.98 V, and untrimmed
    checks = [("trimmed", gain.code, offset.code, corner_vdd), ("low_supply", gain.code, offset.code, 1.62),
              ("high_supply", gain.code, offset.code, 1.98),
              ("untrimmed", UNTRIMMED_CODE, trim.OFFSET_UNTRIMMED_CODE, corner_vdd),
              ("repeat", gain.code, offset.code, TRIM_SUPPLY_V)]
    control = ["option temp = 27"]
    for name, gain_code, offset_code, level in checks:
        control += [f"alter vsup dc = {level}", *[f"alter vp{bit} dc = {level}" for bit in range(8)],
                    *[f"alter vt{bit} dc = {level * ((gain_code >> bit) & 1):.6g}" for bit in range(6)],
                    *[f"alter vo{bit} dc = {level * ((offset_code >> bit) & 1):.6g}" for bit in range(5)],
                    "op", "let reading = v(out)", f'echo "judge_{name} = $&reading"']
    netlist = circuit(folder, levels("VT", "t", 0, 6, 0.0), levels("VO", "o", 0, 5, 0.0), full)
    judged = read_values(simulate(folder, "judged", netlist, "\n".join(control)), "judge")
    if set(judged) != {name for name, *_ in checks}:
        raise BenchError(f"the judging run printed {sorted(judged)}")

    # the judging deck must see the same mismatch draw as the sweeps
    repeat = judged["repeat"] - gain_readings[gain.code]
    print(f"repeat_mv = {1e3 * repeat:.4g}")
    if abs(repeat) > REPEAT_LIMIT_V:
        raise BenchError(f"the judging run reads {1e3 * repeat:.3f} mV away from the sweep at code {gain.code}")

    def error(name):
        return 100.0 * (trim.full_scale(judged[name]) / trim.TARGET_FS_V - 1.0)

    print("trim_accepted = 1")
    print(f"fs_error_pct = {error('trimmed'):.5g}")
    print(f"fs_error_untrimmed_pct = {error('untrimmed'):.5g}")
    print(f"fs_error_1v62_pct = {error('low_supply'):.5g}")
    print(f"fs_error_1v98_pct = {error('high_supply'):.5g}")
    # a pure gain change leaves the intercept where the offset trim put it
    print(f"intercept_mv = {1e3 * offset.intercept:.5g}")
    print(f"offset_code = {offset.code}")
    print(f"code = {gain.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError, measure.MeasureError, OSError, ValueError) as failure:
        print(f"trim failed: {failure}", file=sys.stderr)
        sys.exit(1)
