#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet."""

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/toprung.toml"
TYPICAL = "tt"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(RuntimeError):
    """The runs can't give the table."""


@dataclasses.dataclass(frozen=True)
class Row:
    figure: str
    condition: str
    unit: str
    # a row of the specification (in values.csv), or BENCH.FIGURE as a bench printed it
    source: str
    # "max" leaves the minimum out (worst magnitudes), "min" the maximum (margins and rejection)
    columns: str
    digits: int
    pending: str = ""
    # "only" takes mismatch samples alone, "never" nominal runs alone, "" either
    mismatch: str = ""


LINEARITY_PENDING = "not run: no run with mismatch samples"

ROWS = [
    Row("Error of visited codes 8 to 255", "26 codes with 1 ns edges, endpoint line through codes 8 and 255", "LSB", "function", "max", 3),
    Row("Error of visited codes 8 to 255, 0.6 V range", "the same codes with G high, in that range's LSB", "LSB", "function_g1", "max", 3),
    Row("DNL, codes 8 to 255", "30 mismatch samples a corner", "LSB", "dnl", "max", 3, LINEARITY_PENDING, "only"),
    Row("INL, endpoint line", "30 mismatch samples a corner", "LSB", "inl", "max", 3, LINEARITY_PENDING, "only"),
    Row("Monotonic, codes 8 to 255", "30 mismatch samples a corner, 1 when every step rises", "", "monotonic", "min", 0, LINEARITY_PENDING, "only"),
    Row("DNL without mismatch", "every code, endpoint line through codes 8 and 255", "LSB", "linearity.dnl_max_lsb", "max", 4, mismatch="never"),
    Row("INL without mismatch", "every code, endpoint line through codes 8 and 255", "LSB", "linearity.inl_max_lsb", "max", 4, mismatch="never"),
    Row("Total unadjusted error", "after both trims, every code against code x 1.2 V / 256, 30 mismatch samples a corner", "LSB", "linearity.tue_lsb", "max", 2, mismatch="only"),
    Row("Output at code 255", "after trim, at the corner's supply and temperature", "V", "function.out_code255_v", "range", 4),
    Row("Output at code 255, 0.6 V range", "after trim, at the corner's supply and temperature", "V", "function.out_code255_g1_v", "range", 4),
    Row("Full-scale error after trim", "trimmed at 1.8 V and 27 C, read at 27 C and the corner's supply", "%", "trim.fs_error_pct", "range", 3),
    Row("Full-scale error after trim, 1.62 V", "trimmed at 1.8 V and 27 C, read at 27 C", "%", "trim.fs_error_1v62_pct", "range", 3),
    Row("Full-scale error after trim, 1.98 V", "trimmed at 1.8 V and 27 C, read at 27 C", "%", "trim.fs_error_1v98_pct", "range", 3),
    Row("Full-scale error untrimmed", "gain code 32 and offset code 16, 27 C", "%", "trim.fs_error_untrimmed_pct", "range", 3),
    Row("Intercept untrimmed", "line through codes 16 and 255 at 1.8 V and 27 C, offset code 16", "mV", "trim.intercept_untrimmed_mv", "range", 2),
    Row("Intercept after trim", "the same line at the chosen offset code, target +2.34 mV", "mV", "trim.intercept_mv", "range", 2),
    Row("Offset trim code chosen", "production trim at 1.8 V and 27 C", "", "trim.offset_code", "range", 0),
    Row("Gain trim code chosen", "production trim at 1.8 V and 27 C", "", "trim.code", "range", 0),
    Row("Offset trim at code 0", "correction at OUT against code 16, out_amp with ref_core's bias", "mV", "out_amp_offset.offset_range_low_mv", "range", 1),
    Row("Offset trim at code 31", "the same", "mV", "out_amp_offset.offset_range_high_mv", "range", 1),
    Row("Offset trim step", "largest step over codes 0 to 31", "mV", "out_amp_offset.offset_step_max_mv", "max", 2),
    Row("Offset trim drift", "largest change of the correction at any code from 27 C to the corner's temperature", "mV", "out_amp_offset.offset_drift_mv", "max", 2),
    Row("Full-scale drift", "-40 to 125 C against 27 C, after trim", "%", "fs_drift", "range", 3),
    Row("Supply rejection, DC", "code 128, VDD to OUT", "dB", "psrr_dc", "min", 1),
    Row("Supply rejection, 1 MHz", "code 128, VDD to OUT", "dB", "psrr.at_1mhz_db", "min", 1),
    Row("Settling, 0 to 255", "to within 0.5 LSB, after code 0 held 2 us", "ns", "settling", "max", 0),
    Row("Settling, 0 to 255, 0.6 V range", "to within 0.5 LSB of that range, after code 0 held 2 us", "ns", "settling_g1", "max", 0),
    Row("Settling, 255 to 0", "to within 0.5 LSB", "ns", "settling.fall_ns", "max", 0),
    Row("Overshoot of OUT", "steps 0 to 255, 255 to 0, 0 to 8, 8 to 255 and 255 to 8", "mV", "settling.overshoot_mv", "max", 1),
    Row("Glitch on the major carries", "63/64, 127/128 and 191/192 both ways, OUT outside the band between the two levels", "LSB", "function.glitch_peak_lsb", "max", 2),
    Row("Glitch impulse on the major carries", "the same carries, area outside that band", "mV ns", "function.glitch_impulse_mvns", "max", 0),
    Row("VREF dip on the major carries", "the same carries, from VREF's level before the edge", "mV", "function.glitch_vref_mv", "max", 1),
    Row("Glitch on the major carries, 0.6 V range", "the same carries with G high, in that range's LSB", "LSB", "function.glitch_g1_peak_lsb", "max", 2),
    Row("Glitch impulse, 0.6 V range", "the same carries with G high", "mV ns", "function.glitch_g1_impulse_mvns", "max", 0),
    Row("Step out of code 0", "code 0 held 2 us, then 1, 2, 4 or 8, to within 0.5 LSB, 30 mismatch samples a corner", "ns", "linearity.low_step_worst_ns", "max", 0, mismatch="only"),
    Row("VREF excursion", "the same steps", "mV", "settling.vref_excursion_mv", "max", 0),
    Row("VREF recovery", "the same steps, to within 0.25 LSB", "ns", "settling.vref_recovery_ns", "max", 0),
    Row("Supply power", "code 255", "mW", "power", "max", 2),
    Row("Phase margin, reference loop", "trim codes 0, 31 and 63, ladder codes 0, 85 and 255", "deg", "ref_loop_pm", "min", 1),
    Row("Phase margin, output loop", "trim codes 0, 31 and 63, ladder codes 8, 85 and 255", "deg", "out_loop_pm", "min", 1),
    Row("Phase margin, output loop, 0.6 V range", "trimmed codes, ladder codes 8 and 255", "deg", "out_loop_pm_g1", "min", 1),
    Row("Start-up after the supply ramp", "from the start of a 0 to VDD ramp of 10 us, to within 0.5 LSB at code 128", "us", "startup.ramp_us", "max", 1),
    Row("Start-up after PD release", "to within 0.5 LSB at code 128", "us", "startup.release_us", "max", 1),
    Row("Supply current in power-down", "PD high, OUT pulled to VSS into the rated load", "nA", "startup.pd_current_na", "max", 3),
    Row("Model full-scale agreement", "Verilog-A model against the transistors", "%", "model_fs", "range", 2),
    Row("Model full-scale agreement, 0.6 V range", "the same, G high, at the transistors' trim codes", "%", "model.fs_agreement_g1_pct", "range", 2),
]


def load_config(path):
    """A configuration with its included files, as one dictionary of lists and tables."""
    merged = {"library": {}, "cell": [], "corner": []}
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / name)
        merged["library"] |= included["library"]
        merged["cell"] += included["cell"]
        merged["corner"] += included["corner"]
    merged["library"] |= data.get("library", {})
    merged["cell"] += data.get("cell", [])
    merged["corner"] += data.get("corner", [])
    return merged


def ladder_netlist(path=ROOT / CONFIG):
    """'extracted' when the configuration simulates the drawn ladder, else 'schematic'."""
    config = load_config(path)
    settings = dict(config["library"])
    for entry in config["cell"]:
        if entry.get("name") == "r2r_ladder":
            settings |= entry
    return "extracted" if any(settings.get(key) for key in ("layout", "extracted", "parasitics", "netlist")) else "schematic"


def corner_names(path=ROOT / CONFIG):
    return [corner["name"] for corner in load_config(path)["corner"]]


def corner_of(folder, corners):
    """The corner of a run folder such as ss_cold, tt_temp_27 or tt_sample_3."""
    matches = [name for name in corners if folder == name or folder.startswith(name + "_")]
    if not matches:
        raise TableError(f"run folder {folder} belongs to no corner of {CONFIG}")
    return max(matches, key=len)


class Run:
    """The figures of one sign-off run: rows from values.csv, printed figures from each bench's log."""

    def __init__(self, path, corners):
        path = Path(path)
        self.verdict = None
        if path.name == "report.json":
            report = json.loads(path.read_text())
            self.verdict = report.get("verdict")
            if not self.verdict:
                raise TableError(f"{path} has no verdict")
            self.check_inputs(report)
            path = path.parent / "spec" / "values.csv"
        if path.name != "values.csv":
            raise TableError(f"{path} is neither a report.json nor a values.csv")
        if not path.is_file():
            raise TableError(f"{path} is missing")
        self.spec = path.parent
        self.folder = path.parent.parent
        self.rows = {}
        with open(path, newline="") as handle:
            table = csv.DictReader(handle)
            if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            for entry in table:
                try:
                    value = float(entry["value"])
                except ValueError as error:
                    raise TableError(f"{path}: row {entry['row']} reads '{entry['value']}'") from error
                # where reads "tt", "tt temp=27" or "tt sample 3"
                corner = corner_of(entry["where"].split(",")[0].split()[0] if entry["where"].strip() else "", corners)
                self.rows.setdefault(entry["row"], []).append((value, corner, "sample" in entry["where"]))

        # printed figures of every bench and run folder
        self.printed = {}
        for log in sorted(log for name in ("run.log", "post.log", "command.log") for log in self.spec.glob(f"*/*/{name}")):
            bench, point = log.parent.parent.name, log.parent.name
            corner = corner_of(point, corners)
            sample = "sample" in point
            for line in log.read_text(errors="replace").splitlines():
                match = re.fullmatch(rf"\s*(\w+) = ({NUMBER})\s*", line)
                if match:
                    self.printed.setdefault(f"{bench}.{match[1]}", []).append((float(match[2]), corner, sample))
        if not self.printed and not self.rows:
            raise TableError(f"{self.folder} holds no figures")
        self.benches = sorted({log.parent.parent.name for log in self.spec.glob("*/*/*.log")})
        entries = [entry for group in [*self.rows.values(), *self.printed.values()] for entry in group]
        self.corners = [name for name in corners if name in {entry[1] for entry in entries}]
        self.samples = any(entry[2] for entry in entries)

    @staticmethod
    def check_inputs(report):
        """A report made from another configuration can't be labelled from this one."""
        recorded = report.get("inputs", {}).get(CONFIG)
        if recorded and recorded != hashlib.sha256((ROOT / CONFIG).read_bytes()).hexdigest():
            raise TableError(f"the report was made with another {CONFIG} than the one in this tree")

    def values(self, source):
        """(value, corner, sample) of a row or printed figure."""
        return self.rows.get(source) or self.printed.get(source, [])

    def place(self):
        """The run folder from build/ on, since a run made in another clone has its own root."""
        parts = self.folder.resolve().parts
        return "/".join(parts[parts.index("build"):]) if "build" in parts else self.folder.name

    def describe(self, ladder):
        command = "signoff run" if self.verdict else "signoff sim"
        words = [f"`{command} {CONFIG}`" + (f" ({self.verdict})" if self.verdict else ""),
                 ("bench " if len(self.benches) == 1 else "benches ") + ", ".join(self.benches) if not self.verdict else "every bench",
                 "at " + ", ".join(self.corners),
                 "with mismatch samples" if self.samples else "without mismatch",
                 f"on the {'extracted ladder' if ladder == 'extracted' else 'ladder schematic'} and the other blocks' schematics",
                 f"folder {self.place()}"]
        return ", ".join(words)


def number(value, digits):
    text = f"{value:.{digits}f}"
    return "0" if re.fullmatch(r"-?0\.?0*", text) else text


def table(runs, ladder, corners):
    lines = ["| Figure | Condition | Min | Typ (tt) | Max | Unit | Run |", "|---|---|---|---|---|---|---|"]
    for row in ROWS:
        found = [(value, corner, sample, index) for index, run in enumerate(runs) for value, corner, sample in run.values(row.source)
                 if {"only": sample, "never": not sample}.get(row.mismatch, True)]
        if not found:
            lines.append(f"| {row.figure} | {row.condition} | {row.pending or 'not run'} | | | {row.unit} | |")
            continue
        if any(not math.isfinite(entry[0]) for entry in found):
            raise TableError(f"{row.figure}: a value is not finite")
        values = [entry[0] for entry in found]
        typical = [entry[0] for entry in found if entry[1] == TYPICAL]
        measured = sorted({entry[1] for entry in found}, key=corners.index)
        several = len(found) > 1
        low = number(min(values), row.digits) if row.columns in ("min", "range") and several else ""
        high = number(max(values), row.digits) if row.columns in ("max", "range") and several else ""
        typ = number(statistics.median(typical), row.digits) if typical else ""
        condition = row.condition + (", at " + ", ".join(measured) if measured != corners else "")
        samples = sum(entry[2] for entry in found)
        if samples and row.mismatch != "only":
            condition += f", {samples} mismatch samples"
        label = ", ".join(chr(ord("A") + index) for index in sorted({entry[3] for entry in found}))
        lines.append(f"| {row.figure} | {condition} | {low} | {typ} | {high} | {row.unit} | {label} |")
    lines.append("")
    for index, run in enumerate(runs):
        lines.append(f"{chr(ord('A') + index)}: {run.describe(ladder)}.")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


BEGIN = "<!-- characteristics: written by scripts/datasheet_table.py; do not edit by hand -->"
END = "<!-- end of characteristics -->"


def write_into(path, text):
    """Replace the characteristics between their two marker lines."""
    document = Path(path).read_text()
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise TableError(f"{path} needs one '{BEGIN}' line and one '{END}' line")
    start, stop = document.index(BEGIN), document.index(END) + len(END)
    Path(path).write_text(document[:start] + BEGIN + "\n\n" + text + "\n" + END + document[stop:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="build/signoff/toprung/report.json, or OUT/spec/values.csv of signoff sim")
    parser.add_argument("--into", help="replace the characteristics of this datasheet instead of printing them")
    parser.add_argument("--made-on", default="", help="the commits the runs were made on, as words for the table's first line")
    arguments = parser.parse_args(argv)
    try:
        corners = corner_names()
        ladder = ladder_netlist()
        runs = []
        for path in arguments.runs:
            print(f"reading {path}", file=sys.stderr)
            runs.append(Run(path, corners))
        made_on = f", made on {arguments.made_on}" if arguments.made_on else ""
        text = (f"Generated by scripts/datasheet_table.py from the runs listed below the table{made_on}. "
                "A figure that no run gave is marked pending or not run.\n\n" + table(runs, ladder, corners))
        if arguments.into:
            write_into(arguments.into, text)
            print(f"wrote the characteristics of {arguments.into}", file=sys.stderr)
        else:
            sys.stdout.write(text)
    except (TableError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
