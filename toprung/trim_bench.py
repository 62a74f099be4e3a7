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


def circuit(folder, trim_sources):
    """The netlist of one deck; both decks keep the same devices in the same order, so a mismatch draw is the same."""
    write_top_level(folder)
    inputs = (ROOT / "benches" / "dut.inc").read_text()
    inputs, count = re.subn(r"(?m)^VT(\d) t(\d)s 0 0$", lambda match: trim_sources[int(match[1])], inputs)
    if count != 6:
        raise BenchError("benches/dut.inc no longer has the six trim sources VT0 to VT5")
    (folder / "inputs.inc").write_text(inputs)
    return "\n".join([f".include {environment('SIGNOFF_HEADER')}",
                      f".include {environment('SIGNOFF_NETLIST')}",
                      ".include toprung_dac.sp",
                      ".include inputs.inc",
                      "XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 pd out toprung_dac",
                      "VRAMP vramp 0 0",
                      "VPD pds 0 0",
                      *[f"VP{bit} d{bit}p 0 {{vdd}}" for bit in range(8)]])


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


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner_vdd = float(environment("SIGNOFF_VDD"))
    # read code 255 at every trim code in turn, at 1.8 V and 27 C; each operating point would be
    # solved from scratch in ngspice's HSPICE mode, so the readings are a staircase in time
    steps = sequence.TRIM
    staircase = {bit: f"VT{bit} t{bit}s 0 pwl({steps.pwl(bit, high=f'{TRIM_SUPPLY_V}')})" for bit in range(6)}
    sweep = "\n".join([f"alter vsup dc = {TRIM_SUPPLY_V}", "option temp = 27", *[f"option {name} = {value}" for name, value in steps.options],
                       *[f"alter vp{bit} dc = {TRIM_SUPPLY_V}" for bit in range(8)],
                       "save v(out)", f"tran {steps.step_s:.9g} {steps.stop_s:.9g}", "wrdata trim_readings.txt v(out)"])
    simulate(folder, "readings", circuit(folder, staircase), sweep)
    readings = post.staircase(measure.read_table(folder / "trim_readings.txt", 2), steps)
    if sorted(readings) != list(range(trim.CODES)):
        raise BenchError(f"the staircase gave readings at {len(readings)} trim codes, not {trim.CODES}")

    # Print the sweep's ends as figures, since a refused part has no other analog figure and
    # signoff takes a count that every sample repeats as a sign that mismatch does not act.
    print(f"sweep_code0_v = {readings[0]:.6g}")
    print(f"sweep_code63_v = {readings[trim.CODES - 1]:.6g}")

    # Report a refused part as a figure and judge nothing further. The sweep is whole and finite
    # by now, so a TrimError here is production test refusing the part, not a failed run.
    try:
        choice = trim.choose(readings, TRIM_SUPPLY_V)
    except trim.TrimError as refusal:
        print(f"trim refused: {refusal}", flush=True)
        print("trim_accepted = 0")
        return 0
    print(f"trim code {choice.code}, bracket {choice.below} to {choice.above}", flush=True)

    # judge the trimmed part at the corner's supply, at 1.62 and 1.98 V, and untrimmed
    checks = [("trimmed", choice.code, corner_vdd), ("low_supply", choice.code, 1.62), ("high_supply", choice.code, 1.98),
              ("untrimmed", UNTRIMMED_CODE, corner_vdd), ("repeat", choice.code, TRIM_SUPPLY_V)]
    levels = {bit: f"VT{bit} t{bit}s 0 0" for bit in range(6)}
    control = ["option temp = 27"]
    for name, code, supply in checks:
        control += [f"alter vsup dc = {supply}", *[f"alter vp{bit} dc = {supply}" for bit in range(8)],
                    *[f"alter vt{bit} dc = {supply * ((code >> bit) & 1)}" for bit in range(6)],
                    "op", "let reading = v(out)", f'echo "judge_{name} = $&reading"']
    judged = read_values(simulate(folder, "judged", circuit(folder, levels), "\n".join(control)), "judge")
    if set(judged) != {name for name, _, _ in checks}:
        raise BenchError(f"the judging run printed {sorted(judged)}")

    # the judging deck must see the same mismatch draw as the readings
    repeat = judged["repeat"] - readings[choice.code]
    print(f"repeat_mv = {1e3 * repeat:.4g}")
    if abs(repeat) > REPEAT_LIMIT_V:
        raise BenchError(f"the judging run reads {1e3 * repeat:.3f} mV away from the sweep at code {choice.code}")

    def error(name):
        return 100.0 * (trim.full_scale(judged[name]) / trim.TARGET_FS_V - 1.0)

    print("trim_accepted = 1")
    print(f"fs_error_pct = {error('trimmed'):.5g}")
    print(f"fs_error_untrimmed_pct = {error('untrimmed'):.5g}")
    print(f"fs_error_1v62_pct = {error('low_supply'):.5g}")
    print(f"fs_error_1v98_pct = {error('high_supply'):.5g}")
    print(f"code = {choice.code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim.TrimError, measure.MeasureError, OSError, ValueError) as failure:
        print(f"trim failed: {failure}", file=sys.stderr)
        sys.exit(1)
