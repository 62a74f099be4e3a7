#!/usr/bin/env python3
"""Long records through the model."""

import argparse
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/toprung.toml"
LIMITS = ROOT / "signoff" / "toprung.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records.md"
LINE = re.compile(r"^(\w+) = (\S+)$")
DRAW_FIGURES = ["trim_accepted", "vref_v"]
JUDGED_FIGURES = ["trim_code", "offset_code", "intercept_mv", "fs_error_pct", "fs_drift_pct", "dnl_max_lsb", "inl_max_lsb",
                  "monotonic", "tue_lsb"]
TEMPERATURES = list(range(-40, 126, 5))


class RecordError(RuntimeError):
    """The runs can't give the record."""


def limits():
    """The specification's limits on the figures that the records judge."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    try:
        return {"dnl": rows["dnl"]["max"], "inl": rows["inl"]["max"],
                "fs_error": (rows["fs_error"]["min"], rows["fs_error"]["max"]),
                "fs_drift": (rows["fs_drift"]["min"], rows["fs_drift"]["max"])}
    except KeyError as missing:
        raise RecordError(f"{LIMITS.name} has no limit {missing}") from None


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "models", "signoff", "toprung", "scripts"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return f"{head} with local changes" if changed else head


def simulate(bench, corners, samples, name, cores):
    """Run one bench through signoff sim; a failed draw is read from its folder, not here."""
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", str(samples),
               "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    print(f"running {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(OUT / f"{name}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60.0
    print(f"{name} done in {minutes:.1f} min with exit {done.returncode}", flush=True)
    if done.returncode == 2:
        raise RecordError(f"signoff could not run {bench}, see {(OUT / f'{name}.log').relative_to(ROOT)}")
    return " ".join(command[:2] + [Path(command[2]).as_posix()] + command[3:]), minutes


def figures(folder):
    """The figures a run printed, or None when its command failed or printed garbage."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                return None
    if any(line.startswith("records failed:") for line in log.read_text().splitlines()):
        return None
    return found


def reason(folder, prefix):
    """What a draw printed after the prefix, such as its trim refusal or its failure."""
    log = folder / "command.log"
    for line in (log.read_text().splitlines() if log.is_file() else []):
        if line.startswith(prefix):
            return line[len(prefix):].strip()
    return "no log" if not log.is_file() else "no reason printed"


def draws(name, bench, corner, samples):
    """Every draw at the corner: its figures, or why it has none."""
    results, failed = [], []
    for sample in range(1, samples + 1):
        folder = OUT / name / "spec" / bench / f"{corner}_sample_{sample}"
        found = figures(folder)
        needed = DRAW_FIGURES + (JUDGED_FIGURES if found and found.get("trim_accepted") == 1 else [])
        if found is None or any(key not in found for key in needed):
            failed.append((sample, reason(folder, "records failed:")))
            continue
        if found["trim_accepted"] != 1:
            found["refusal"] = reason(folder, "trim refused:")
        found["sample"] = sample
        results.append(found)
    return results, failed


def spread(values):
    ordered = sorted(values)
    def quantile(fraction):
        return ordered[min(len(ordered) - 1, int(math.ceil(fraction * len(ordered))) - 1)]
    return {"min": ordered[0], "median": statistics.median(ordered), "mean": statistics.fmean(ordered),
            "sigma": statistics.stdev(ordered) if len(ordered) > 1 else 0.0, "q99": quantile(0.99), "max": ordered[-1]}


def percent(count, total):
    return f"{100.0 * count / total:.1f}% ({count} of {total})" if total else "none"


def draw_section(corner, samples, results, failed, bounds):
    accepted = [found for found in results if found["trim_accepted"] == 1]
    refused = [found for found in results if found["trim_accepted"] != 1]
    dnl_ok = [found for found in accepted if found["dnl_max_lsb"] <= bounds["dnl"]]
    inl_ok = [found for found in accepted if found["inl_max_lsb"] <= bounds["inl"]]
    monotonic = [found for found in accepted if found["monotonic"] == 1]
    fs_ok = [found for found in accepted if bounds["fs_error"][0] <= found["fs_error_pct"] <= bounds["fs_error"][1]]
    drift_ok = [found for found in accepted if bounds["fs_drift"][0] <= found["fs_drift_pct"] <= bounds["fs_drift"][1]]
    whole = [found for found in accepted if found in dnl_ok and found in inl_ok and found in monotonic
             and found in fs_ok and found in drift_ok]

    lines = [f"### {corner}, {samples} draws", ""]
    lines.append(f"{len(results)} draws gave figures and {len(failed)} gave none." + (" A draw without figures counts as outside every limit below." if failed else ""))
    lines += [""] if failed else []
    for sample, why in failed[:20]:
        lines.append(f"- sample {sample}: {why}")
    if len(failed) > 20:
        lines.append(f"- and {len(failed) - 20} more")
    lines += ["", "| Figure | Minimum | Median | Mean | Sigma | 99th percentile | Maximum |", "|---|---|---|---|---|---|---|"]
    for label, key, digits in (("Largest abs(DNL), LSB", "dnl_max_lsb", 4), ("Largest abs(INL), LSB", "inl_max_lsb", 4),
                               ("Full-scale error after trim, %", "fs_error_pct", 3), ("Full-scale drift, %", "fs_drift_pct", 3),
                               ("TUE at 27 C, LSB", "tue_lsb", 3), ("Intercept after trim, mV", "intercept_mv", 3),
                               ("Gain trim code", "trim_code", 0), ("Offset trim code", "offset_code", 0)):
        if accepted:
            values = spread([found[key] for found in accepted])
            lines.append(f"| {label} | " + " | ".join(f"{values[column]:.{digits}f}" for column in
                                                      ("min", "median", "mean", "sigma", "q99", "max")) + " |")
    if results:
        values = spread([found["vref_v"] for found in results])
        lines.append("| VREF at trim code 36, V | " + " | ".join(f"{values[column]:.5f}" for column in
                                                               ("min", "median", "mean", "sigma", "q99", "max")) + " |")
    lines += ["", "| Within the limit | Fraction of all draws |", "|---|---|",
              f"| Trim accepted | {percent(len(accepted), samples)} |",
              f"| abs(DNL) at most {bounds['dnl']} LSB | {percent(len(dnl_ok), samples)} |",
              f"| abs(INL) at most {bounds['inl']} LSB | {percent(len(inl_ok), samples)} |",
              f"| Monotonic | {percent(len(monotonic), samples)} |",
              f"| Full-scale error {bounds['fs_error'][0]} to {bounds['fs_error'][1]}% | {percent(len(fs_ok), samples)} |",
              f"| Full-scale drift {bounds['fs_drift'][0]} to {bounds['fs_drift'][1]}% | {percent(len(drift_ok), samples)} |",
              f"| All of the above (trim yield) | {percent(len(whole), samples)} |"]
    misses = [found for found in results if found not in whole]
    if misses:
        lines += ["", "Draws outside a limit:", ""]
        for found in misses[:20]:
            if found["trim_accepted"] != 1:
                lines.append(f"- sample {found['sample']}: trim refused, {found['refusal']}")
            else:
                lines.append(f"- sample {found['sample']}: DNL {found['dnl_max_lsb']:.4f} LSB, INL {found['inl_max_lsb']:.4f} LSB, "
                             f"monotonic {int(found['monotonic'])}, FS error {found['fs_error_pct']:.3f}%, "
                             f"drift {found['fs_drift_pct']:.3f}%")
        if len(misses) > 20:
            lines.append(f"- and {len(misses) - 20} more")
    return lines


def temperature_section(name):
    """Full scale of the trimmed model and transistors at every corner and every 5 C."""
    table, summary = {}, []
    for corner in CORNERS:
        found = figures(OUT / name / "spec" / "records_temperature" / corner)
        if found is None:
            summary.append(f"| {corner} | failed to simulate | | | | |")
            continue
        table[corner] = found
        worst = max((found[f"fs_agreement_{label(celsius)}_pct"] for celsius in TEMPERATURES), key=abs)
        summary.append(f"| {corner} | {int(found['model_trim_code'])} / {int(found['transistors_trim_code'])} | "
                       f"{found['model_fs_drift_pct']:.3f} | {found['transistors_fs_drift_pct']:.3f} | {worst:.3f} |")
    lines = ["| Corner | Trim code, model / transistors | Model drift, % | Transistor drift, % | Largest model error, % |",
             "|---|---|---|---|---|", *summary, "",
             "Full scale in volts, model first and transistors second at each corner.", "",
             "| Temperature, C | " + " | ".join(table) + " |", "|---|" + "---|" * len(table)]
    for celsius in TEMPERATURES:
        cells = [f"{found[f'fs_model_{label(celsius)}_v']:.4f} / {found[f'fs_transistors_{label(celsius)}_v']:.4f}"
                 for found in table.values()]
        lines.append(f"| {celsius} | " + " | ".join(cells) + " |")
    return lines


def label(celsius):
    return f"m{-celsius}" if celsius < 0 else f"{celsius}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=500, help="mismatch draws at tt")
    parser.add_argument("--corner-draws", type=int, default=100, help="mismatch draws at each other corner")
    parser.add_argument("-j", "--cores", type=int, default=6)
    parser.add_argument("--reuse", action="store_true", help="write the record from the last runs")
    options = parser.parse_args()
    bounds = limits()
    OUT.mkdir(parents=True, exist_ok=True)
    plan = [("draws_tt", "records_draw", ["tt"], options.draws)]
    plan += [(f"draws_{corner}", "records_draw", [corner], options.corner_draws) for corner in CORNERS[1:] if options.corner_draws]
    plan.append(("temperature", "records_temperature", CORNERS, 0))

    made = commit()
    commands = {}
    stamp = OUT / "stamp.txt"
    if options.reuse:
        if not stamp.is_file():
            raise RecordError("no runs to reuse; run without --reuse first")
        made, *lines = stamp.read_text().splitlines()
        commands = dict(line.split("\t", 1) for line in lines)
    else:
        for name, bench, corners, samples in plan:
            command, minutes = simulate(bench, corners, samples, name, options.cores)
            commands[name] = f"{command}\t{minutes:.1f}"
        stamp.write_text("\n".join([made, *[f"{name}\t{value}" for name, value in commands.items()]]) + "\n")

    text = ["# Records through the model", "",
            "<!-- written by scripts/records.py (make records); do not edit by hand -->", "",
            f"These records come from the Verilog-A model, not from the transistors, except where a column says so. "
            f"They were made by `make records` on commit {made}. Each mismatch draw runs the model bench's block runs "
            f"(the extracted ladder from an ideal VREF, and the reference chain with the output buffer) with that draw's mismatch, "
            f"fits the model to them, trims the model by the production trim at 1.8 V and 27 C, the offset and then the gain, and reads every code at 27 C "
            f"and code 255 from -40 to 125 C in 5 C steps at the corner's supply. DNL and INL use the endpoint line of codes 8 and 255. "
            f"The limits are the specification's. The model's trim gain follows the string's law through its end codes, so a "
            f"mismatch of single string units does not reach the trim window here.", "",
            "| Run | Command | Minutes |", "|---|---|---|"]
    for name, _, _, _ in plan:
        if name not in commands:
            raise RecordError(f"no command recorded for {name}")
        command, minutes = commands[name].split("\t")
        text.append(f"| {name} | `{command}` | {minutes} |")
    text += ["", "## Linearity and trim yield over mismatch draws", ""]
    for name, bench, corners, samples in plan[:-1]:
        results, failed = draws(name, bench, corners[0], samples)
        text += [*draw_section(corners[0], samples, results, failed, bounds), ""]
    text += ["## Trimmed full scale against temperature", "",
             "Each corner's model is fitted without mismatch. The model and the transistors are each trimmed by the benches' "
             "search at 1.8 V and 27 C and then swept from -40 to 125 C at the corner's supply. Drift is the largest change "
             "from 27 C, and the model error is the model's full scale over the transistors' less one. The cold and hot corners of "
             "one process share their supply, so their sweeps differ only in the corner point that the model is fitted at.", "",
             *temperature_section("temperature"), ""]
    RECORDS.write_text("\n".join(text))
    print(f"wrote {RECORDS.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError, KeyError) as failure:
        print(f"records failed: {failure}", file=sys.stderr)
        sys.exit(1)
