#!/usr/bin/env python3
"""Datasheet curves from fresh bench runs."""

import argparse
import cmath
import io
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from datasheet_table import CONFIG, ladder_netlist, load_config
from toprung import linearity, measure, post, sequence

CORNER = "tt"
# longest first, so that two at a time finish together
BENCHES = ["linearity", "stability", "drift", "settling", "psrr"]
DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.md"
BEGIN = "<!-- curves: written by scripts/plot_datasheet.py (make datasheet); do not edit by hand -->"
END = "<!-- end of curves -->"
SIZE_IN = (8.0, 5.0)
DPI = 100
LIMIT_BYTES = 100_000
LSB_V = post.LSB_V


def run_folder(bench):
    return ROOT / "build" / f"datasheet-{bench}" / "spec" / bench / CORNER


def log_of(bench):
    return ROOT / "build" / f"datasheet-{bench}.log"


def simulate(bench, stamp):
    out = ROOT / "build" / f"datasheet-{bench}"
    log = log_of(bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", "--out", str(out.relative_to(ROOT))]
    print(f"running {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        handle.write(stamp + "\n")
        handle.flush()
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        raise RuntimeError(f"{bench} failed after {seconds:.0f} s, see {log.relative_to(ROOT)}")
    print(f"{bench} done in {seconds:.0f} s", flush=True)
    return seconds


def commit():
    """The commit the runs were made on, marked when the circuit or benches differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "signoff", "toprung"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return f"{head} with local changes" if changed else head


def stamp_of_runs():
    """The ladder and commit that every run folder was made with; runs made apart can't share one caption."""
    stamps = set()
    for bench in BENCHES:
        try:
            stamps.add(log_of(bench).read_text().splitlines()[0])
        except (OSError, IndexError) as error:
            raise RuntimeError(f"no run log of {bench}; run without --reuse first") from error
    if len(stamps) != 1:
        raise RuntimeError(f"the runs were made apart: {sorted(stamps)}")
    match = re.fullmatch(r"ladder (\w+), commit (.+)", stamps.pop())
    if not match:
        raise RuntimeError("a run log does not begin with its ladder and commit")
    return match[1], match[2]


def corner_words():
    for corner in load_config(ROOT / CONFIG)["corner"]:
        if corner["name"] == CORNER:
            return f"{CORNER}, {corner['vdd']:g} V and {corner['temp']:g} C"
    raise RuntimeError(f"{CONFIG} has no corner {CORNER}")


def settling_edges(option="--edges"):
    """The first two code edges of the settling bench in one range, as its post command lists them."""
    with open(ROOT / CONFIG, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    command = next(bench.get("post", "") for bench in benches if bench["name"] == "settling")
    match = re.search(rf"{option} ([-+.\de,]+)", command)
    if not match:
        raise RuntimeError(f"the settling bench in {CONFIG} lists no {option}")
    edges = [float(edge) for edge in match[1].split(",")]
    return edges[0], edges[1]


def save(figure, name, source):
    """Write a small palette PNG with the run named in its corner."""
    figure.text(0.995, 0.005, source, ha="right", va="bottom", fontsize=7, color="0.35")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    path = DOC / name
    image = Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    size = path.stat().st_size
    print(f"wrote {path.relative_to(ROOT)}: {image.size[0]} x {image.size[1]} px, {size / 1000:.0f} kB", flush=True)
    if size > LIMIT_BYTES:
        raise RuntimeError(f"{name} is {size} bytes, over {LIMIT_BYTES}")


# Linearity

def plot_linearity(source):
    rows = measure.read_table(run_folder("linearity") / "linearity.txt", 2)
    readings = post.staircase(rows, sequence.LINEARITY)
    result = linearity.analyse([readings[code] for code in range(linearity.CODES)])
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=SIZE_IN, sharex=True)
    top.step(range(linearity.LOW_CODE + 1, linearity.CODES), result.dnl_lsb, where="mid", color="tab:blue", linewidth=0.9)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Largest |DNL| {result.dnl_max:.4f} LSB, largest |INL| {result.inl_max:.4f} LSB, codes 8 to 255, "
                  f"TUE {result.tue_lsb:.2f} LSB", fontsize=10)
    middle.plot(range(linearity.LOW_CODE, linearity.CODES), result.inl_lsb, color="tab:red", linewidth=0.9)
    middle.set_ylabel("INL (LSB)")
    ideal = linearity.RANGE_V / linearity.CODES
    bottom.plot(range(linearity.CODES), [(readings[code] - code * ideal) / ideal for code in range(linearity.CODES)],
                color="tab:purple", linewidth=0.9)
    bottom.set_ylabel("Unadjusted\nerror (LSB)")
    bottom.set_xlabel("Code")
    bottom.set_xlim(0, 255)
    for axis in (top, middle, bottom):
        axis.grid(True, color="0.85")
        axis.axhline(0, color="0.5", linewidth=0.6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "linearity.png", source)
    return {"dnl": result.dnl_max, "inl": result.inl_max, "tue": result.tue_lsb, "offset_mv": 1e3 * result.offset_v,
            "fs_v": result.full_scale_v}


# Full scale against temperature

def plot_drift(source):
    rows = measure.read_table(run_folder("drift") / "drift.txt", 4)
    if len(rows) != 32:
        raise RuntimeError(f"drift.txt holds {len(rows)} points, not 4 trim codes at 8 temperatures")
    passes = [rows[index:index + 8] for index in range(0, 32, 8)]
    figure, axis = plt.subplots(figsize=SIZE_IN)
    trimmed = None
    for number, points in enumerate(passes):
        points = sorted(points, key=lambda row: row[2])
        codes = {round(row[1]) for row in points}
        if len(codes) != 1:
            raise RuntimeError(f"a drift pass mixes trim codes {sorted(codes)}")
        code = codes.pop()
        temperatures = [row[2] for row in points]
        scale = [256 / 255 * row[3] for row in points]
        at_27 = scale[temperatures.index(27.0)]
        change = [100 * (value / at_27 - 1) for value in scale]
        if number == 0:
            trimmed = (code, at_27, max(change, key=abs))
            axis.plot(temperatures, change, "o-", color="tab:blue", linewidth=2, zorder=3,
                      label=f"trim code {code} (trimmed), FS {at_27:.4f} V at 27 C")
        else:
            axis.plot(temperatures, change, ".--", linewidth=0.9, label=f"trim code {code} forced, FS {at_27:.4f} V at 27 C")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Full-scale change from 27 C (%)")
    axis.set_title("Full scale FS = 256 V(255) / 255 against temperature", fontsize=10)
    axis.grid(True, color="0.85")
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "drift.png", source)
    return {"code": trimmed[0], "fs_27_v": trimmed[1], "drift_pct": trimmed[2]}


# Step from code 0 to 255

def plot_settling(source):
    rows = measure.read_table(run_folder("settling") / "settling.txt", 4)
    times = np.array([row[0] for row in rows])
    out = np.array([row[1] for row in rows])
    vref = np.array([row[3] for row in rows])
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=SIZE_IN, sharex=True, gridspec_kw={"height_ratios": [2, 1.4, 1.4]})
    results = {}
    for option, lsb, name, color in (("--edges", LSB_V, "1.2 V range", "tab:blue"), ("--g1-edges", LSB_V / 2, "0.6 V range", "tab:orange")):
        edge, next_edge = settling_edges(option)
        final_window = (times >= next_edge - 20e-9) & (times < next_edge)
        out_final, vref_final = out[final_window].mean(), vref[final_window].mean()
        step = (times >= edge) & (times < next_edge)
        settle = measure.settling_time(list(times[step]), list(out[step]), edge, out_final, lsb / 2)
        shown = (times >= edge - 100e-9) & (times <= edge + 600e-9)
        nanoseconds = 1e9 * (times[shown] - edge)
        upper.plot(nanoseconds, out[shown], color=color, label=f"{name}, within 0.5 LSB after {1e9 * settle:.0f} ns")
        middle.plot(nanoseconds, np.clip((out[shown] - out_final) / lsb, -4, 4), color=color)
        middle.axvline(1e9 * settle, color=color, linewidth=0.8)
        lower.plot(nanoseconds, 1e3 * (vref[shown] - vref_final), color=color)
        results[name] = {"settle_ns": 1e9 * settle, "vref_mv": 1e3 * np.abs(vref[step] - vref_final).max()}
    upper.set_ylabel("OUT (V)")
    upper.set_title("Code 0 (held 2 us) to 255 at 0 ns in each range", fontsize=10)
    upper.legend(fontsize=8)
    middle.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15)
    middle.set_ylim(-4.2, 4.2)
    middle.set_ylabel("OUT error (LSB of\nthe range, clipped)")
    lower.set_ylabel("VREF change\n(mV)")
    lower.set_xlabel("Time from the code edge (ns)")
    for axis in (upper, middle, lower):
        axis.grid(True, color="0.85")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "settling.png", source)
    return results


# Supply rejection

def plot_psrr(source):
    rows = measure.read_table(run_folder("psrr") / "psrr.txt", 2)
    frequencies = np.array([row[0] for row in rows])
    rejection = -np.array([row[1] for row in rows])
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.semilogx(frequencies, rejection, color="tab:blue")
    at_dc = np.interp(0.0, np.log10(frequencies), rejection)
    at_1mhz = np.interp(6.0, np.log10(frequencies), rejection)
    axis.plot([1e6], [at_1mhz], "o", color="tab:red")
    axis.annotate(f"{at_1mhz:.1f} dB at 1 MHz", (1e6, at_1mhz), textcoords="offset points", xytext=(-120, -15), fontsize=9)
    axis.set_title(f"Supply rejection from VDD to OUT at code 128: {at_dc:.1f} dB at DC", fontsize=10)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.grid(True, which="both", color="0.88")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "psrr.png", source)
    return {"dc_db": at_dc, "mhz_db": at_1mhz}


# Loop gains

def loop_cases(loop):
    """Every case of one loop as (name, frequencies, complex loop gains), the way the stability post reads them."""
    cases = []
    for voltage_file in sorted(run_folder("stability").glob(f"loop_{loop}_*_v.txt")):
        name = voltage_file.name[len("loop_"):-len("_v.txt")]
        voltage = measure.read_table(voltage_file, 6)
        current = measure.read_table(voltage_file.with_name(voltage_file.name.replace("_v.txt", "_i.txt")), 6)
        if len(voltage) != len(current):
            raise RuntimeError(f"{name}: the two injections have different frequency points")
        gains = [measure.loop_gain(-complex(v[1], v[2]) / complex(v[4], v[5]), -complex(i[1], i[2]) / complex(i[4], i[5]))
                 for v, i in zip(voltage, current)]
        cases.append((name, [row[0] for row in voltage], gains))
    if not cases:
        raise RuntimeError(f"the stability run wrote no loop_{loop} files")
    return cases


def plot_stability(source):
    figure, axes = plt.subplots(2, 2, figsize=SIZE_IN, sharex=True)
    summary = {}
    for column, (loop, title) in enumerate((("ref", "Reference loop"), ("out", "Output loop"))):
        cases = loop_cases(loop)
        margins = [(measure.phase_margin(frequencies, gains), name, frequencies, gains) for name, frequencies, gains in cases]
        (worst_margin, worst_crossing), worst_name, _, _ = min(margins, key=lambda entry: entry[0][0])
        for (margin, crossing), name, frequencies, gains in sorted(margins, key=lambda entry: entry[1] == worst_name):
            worst = name == worst_name
            phase = np.degrees(np.unwrap([cmath.phase(gain) for gain in gains]))
            style = {"color": "tab:red" if worst else "0.75", "linewidth": 1.4 if worst else 0.7}
            axes[0][column].semilogx(frequencies, [20 * math.log10(abs(gain)) for gain in gains], **style)
            axes[1][column].semilogx(frequencies, phase, **style)
        trim, code = re.fullmatch(r"\w+_t(\d+)_c(\d+)", worst_name).groups()
        axes[0][column].set_title(f"{title}: worst {worst_margin:.1f} deg at {worst_crossing / 1e6:.1f} MHz\n"
                                  f"(trim code {trim}, ladder code {code}; the other {len(cases) - 1} cases in grey)", fontsize=9)
        axes[0][column].axhline(0, color="0.4", linewidth=0.6)
        axes[1][column].axhline(-180, color="0.4", linewidth=0.6)
        axes[1][column].axvline(worst_crossing, color="tab:red", linewidth=0.6, linestyle=":")
        axes[1][column].set_xlabel("Frequency (Hz)")
        summary[loop] = (worst_margin, worst_crossing, trim, code)
    low_range = [(measure.phase_margin(frequencies, gains), name) for name, frequencies, gains in loop_cases("outg1")]
    (margin, crossing), name = min(low_range, key=lambda entry: entry[0][0])
    summary["outg1"] = (margin, crossing, re.fullmatch(r"outg1_c(\d+)", name)[1])
    axes[0][0].set_ylabel("Loop gain (dB)")
    axes[1][0].set_ylabel("Phase (deg)")
    for axis in axes.flat:
        axis.grid(True, which="major", color="0.85")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "stability.png", source)
    return summary


# Captions in the datasheet

def captions(results, run):
    dnl, drift, settling, psrr, loops = (results[name] for name in ("linearity", "drift", "settling", "psrr", "stability"))
    ref, out = loops["ref"], loops["out"]
    entries = [
        ("linearity.png", "DNL, INL and unadjusted error against code",
         f"DNL and INL against the endpoint line through codes 8 and 255, and the error of every code against "
         f"code x 1.2 V / 256 after both trims, from the linearity bench ({run}). "
         f"The largest |DNL| is {dnl['dnl']:.4f} LSB, the largest |INL| {dnl['inl']:.4f} LSB and the TUE {dnl['tue']:.2f} LSB, "
         "most of it the intercept of +0.5 LSB that the offset trim aims at. "
         "These are systematic errors only, because the run has no mismatch."),
        ("drift.png", "Full scale against temperature",
         f"Change of full scale from its value at 27 C, from the drift bench ({run}). "
         f"The part is trimmed at 27 C (trim code {drift['code']}, FS {drift['fs_27_v']:.4f} V) and then swept from -40 to 125 C, "
         f"where it moves by at most {drift['drift_pct']:+.2f}%. The dashed curves force trim codes 0, 31 and 63."),
        ("settling.png", "Step from code 0 to 255 in both ranges",
         f"OUT and VREF after a step from code 0 (held 2 us) to code 255 into 10 kOhm and 10 pF in each range, "
         f"from the settling bench ({run}). OUT stays within 0.5 LSB of its range after "
         f"{settling['1.2 V range']['settle_ns']:.0f} ns in the 1.2 V range and {settling['0.6 V range']['settle_ns']:.0f} ns "
         f"in the 0.6 V range, and VREF moves by at most {max(entry['vref_mv'] for entry in settling.values()):.0f} mV on these edges."),
        ("psrr.png", "Supply rejection against frequency",
         f"Rejection of a small signal on VDD at OUT, code 128, from the psrr bench ({run}): "
         f"{psrr['dc_db']:.1f} dB at DC and {psrr['mhz_db']:.1f} dB at 1 MHz."),
        ("stability.png", "Loop gain and phase of both buffers",
         f"Loop gain of the reference buffer and of the output buffer, each broken where all of its feedback crosses, "
         f"from the stability bench ({run}). The worst case of each loop is drawn in red: "
         f"{ref[0]:.1f} deg at {ref[1] / 1e6:.1f} MHz for the reference loop (trim code {ref[2]}, ladder code {ref[3]}) and "
         f"{out[0]:.1f} deg at {out[1] / 1e6:.1f} MHz for the output loop (trim code {out[2]}, ladder code {out[3]}). "
         f"In the 0.6 V range, not drawn, the output loop has {loops['outg1'][0]:.1f} deg at {loops['outg1'][1] / 1e6:.1f} MHz "
         f"(trimmed codes, ladder code {loops['outg1'][2]})."),
        ("r2r_ladder_layout.png", "Ladder core layout",
         "The drawn ladder core (resistor array with its ring of dummies, and the 18 switches), "
         "plotted by layout/plot_r2r_ladder.py from the GDS that layout/r2r_ladder.py draws."),
    ]
    lines = [BEGIN, ""]
    for name, title, text in entries:
        lines += [f"![{title}]({name})", "", f"*{text}*", ""]
    return "\n".join(lines + [END])


def write_captions(text):
    document = DATASHEET.read_text()
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise RuntimeError(f"{DATASHEET.relative_to(ROOT)} needs one '{BEGIN}' line and one '{END}' line")
    start, stop = document.index(BEGIN), document.index(END) + len(END)
    DATASHEET.write_text(document[:start] + text + document[stop:])
    print(f"wrote the curves of {DATASHEET.relative_to(ROOT)}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="plot the run folders already in build/ without simulating")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="simulations at once")
    arguments = parser.parse_args(argv)

    # run the benches, each log stamped with the ladder and commit it was made with
    if not arguments.reuse:
        stamp = f"ladder {ladder_netlist()}, commit {commit()}"
        print(stamp, flush=True)
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(lambda bench: simulate(bench, stamp), BENCHES))
        print(f"all runs done in {time.monotonic() - start:.0f} s", flush=True)
    ladder, revision = stamp_of_runs()

    # plot them
    run = f"`signoff sim` at {corner_words()}, {ladder} ladder and the other blocks' schematics, no mismatch, commit {revision}"
    footer = f"{{bench}} bench, {CORNER}, {ladder} ladder, no mismatch, commit {revision}"
    plots = {"linearity": plot_linearity, "drift": plot_drift, "settling": plot_settling, "psrr": plot_psrr, "stability": plot_stability}
    results = {name: plot(footer.format(bench=name)) for name, plot in plots.items()}
    write_captions(captions(results, run))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, measure.MeasureError, linearity.LinearityError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
