#!/usr/bin/env python3
"""Sizing sweeps for the out_amp offset trim: drift of IB x R over temperature, and the current units' VSG and mismatch."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# process, supply and resistor-capacitor corner of each sign-off corner
CORNERS = {"tt": ("tt", 1.80, "typical"), "ss_cold": ("ss", 1.62, "high"), "ss_hot": ("ss", 1.62, "high"),
           "ff_cold": ("ff", 1.98, "low"), "ff_hot": ("ff", 1.98, "low")}
PROCESSES = {"tt": "tt", "ss": "ss_cold", "ff": "ff_cold"}
TEMPERATURES_OF = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 125.0, "ff_cold": -40.0, "ff_hot": 125.0}
TEMPERATURES = (-40.0, 27.0, 125.0)

# trim resistor candidates: name, width, length and segments in series
CANDIDATES = [("ladder", 5.73, 175.0, 1), ("long", 0.69, 16.0, 1), ("7 x 1.2", 0.69, 1.2, 7),
              ("9 x 0.8", 0.69, 0.8, 9), ("12 x 0.5", 0.69, 0.5, 12)]

# trim current unit candidates, width and length, at IB / 64 with IB = 5 uA
UNITS = [(0.5, 8.0), (1.0, 8.0), (1.0, 16.0), (2.0, 16.0)]
UNIT_CURRENT = 5e-6 / 64
UNIT_COPIES = 40

INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SweepError(Exception):
    pass


def header(corner, temperature, mismatch=0):
    process, vdd, parasitics = CORNERS[corner]
    level = {"typical": "nom"}.get(parasitics, parasitics)
    lines = [f"* trim sweep at {corner}, {temperature} C", f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"parameters_fet_{process}", f"parameters_res_{level}", f"parameters_cap_{level}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{part}.spice")
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{parasitics}__cap_{parasitics}.spice",
              f".include {KIT}/rescap/res_{parasitics}__cap_{parasitics}__lin.spice",
              ".option seed=1 klu noopiter", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def deck(corner):
    """ref_core loaded like out_amp's bias diode, and 1 uA forced through each candidate."""
    lines = [header(corner, 27.0), (ROOT / "cells/ref_core.sp").read_text(),
             "Vsupply vdd 0 {vdd}", "Vpd pd 0 0", "XDUT vdd 0 pd vcore ibref ibout ref_core",
             "Vmout load ibout 0",
             "XLOUT load load vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6",
             "XLREF ibref ibref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6"]
    saves = ["i(vmout)"]
    for index, (_, width, length, segments) in enumerate(CANDIDATES):
        lines.append(f"IR{index} 0 r{index}_0 1u")
        for segment in range(segments):
            bottom = "0" if segment == segments - 1 else f"r{index}_{segment + 1}"
            lines.append(f"XR{index}_{segment} r{index}_{segment} {bottom} 0 sky130_fd_pr__res_high_po w={width} l={length}")
        saves.append(f"v(r{index}_0)")
    low, _, high = TEMPERATURES
    lines += [".control", f"dc temp {low} {high} 1", f"wrdata sweep.txt {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_deck(corner, width, length):
    """Eight units as the diode and 40 copies held at 0.8 V, each with its own mismatch draw."""
    unit = f"sky130_fd_pr__pfet_01v8 w={width} l={length}"
    lines = [header(corner, TEMPERATURES_OF[corner], mismatch=1), "Vsupply vdd 0 {vdd}",
             f"IT tg 0 {8 * UNIT_CURRENT}"]
    lines += [f"XD{index} tg tg vdd vdd {unit}" for index in range(8)]
    for index in range(UNIT_COPIES):
        lines += [f"XU{index} u{index} tg vdd vdd {unit}", f"VU{index} u{index} 0 0.8"]
    lines += [".control", "op", "print v(vdd) v(tg)"]
    lines += [f"print i(vu{index})" for index in range(UNIT_COPIES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(text, names):
    """Values that ngspice printed as name = value, by lower-case name; every name must be there."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().lower() in names:
            found[name.strip().lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"not printed: {', '.join(missing[:3])}")
    return found


def spread(currents):
    """Mean and relative standard deviation of the unit currents."""
    if len(currents) < 2:
        raise SweepError("need two or more units")
    mean = sum(currents) / len(currents)
    if mean <= 0:
        raise SweepError("unit currents are not positive")
    variance = sum((current - mean) ** 2 for current in currents) / (len(currents) - 1)
    return mean, variance ** 0.5 / mean


def read_sweep(text, columns):
    """Rows of (temperature, values...) from wrdata output, which repeats the scale before each vector."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise SweepError(f"expected {2 * columns} numbers a line, read {len(words)}: {line[:60]}")
        values = [float(word) for word in words]
        rows.append((values[0], values[1::2]))
    if not rows:
        raise SweepError("no rows in the sweep")
    return rows


def at(rows, temperature):
    for scale, values in rows:
        if abs(scale - temperature) < 1e-6:
            return values
    raise SweepError(f"no point at {temperature} C")


def drift(rows, column):
    """Relative change of IB x R(column) from 27 C to -40 and 125 C; column 0 is the current."""
    def product(values):
        return abs(values[0]) * values[column]
    base = product(at(rows, 27.0))
    if base <= 0:
        raise SweepError("IB x R is not positive at 27 C")
    return tuple(product(at(rows, temperature)) / base - 1 for temperature in (TEMPERATURES[0], TEMPERATURES[2]))


def simulate(text, work):
    folder = Path(tempfile.mkdtemp(dir=work))
    (folder / ".spiceinit").write_text(INIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0:
        raise SweepError(f"ngspice failed: {done.stdout[-300:]}")
    return folder, done.stdout


def sweep(process, work):
    folder, _ = simulate(deck(PROCESSES[process]), work)
    result = folder / "sweep.txt"
    if not result.exists():
        raise SweepError(f"no sweep written at {PROCESSES[process]}")
    return read_sweep(result.read_text(), 1 + len(CANDIDATES))


def sweep_unit(corner, width, length, work):
    _, output = simulate(unit_deck(corner, width, length), work)
    names = ["v(vdd)", "v(tg)"] + [f"i(vu{index})" for index in range(UNIT_COPIES)]
    values = printed(output, names)
    mean, sigma = spread([values[f"i(vu{index})"] for index in range(UNIT_COPIES)])
    return values["v(vdd)"] - values["v(tg)"], mean, sigma


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=["drift", "units"], nargs="+", default=["drift", "units"])
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as work:
        # draw the unit candidates with mismatch
        if "units" in arguments.only:
            print("corner   unit w  l     VSG      mean     sigma", flush=True)
            for corner in ("tt", "ss_cold", "ff_hot"):
                for width, length in UNITS:
                    vsg, mean, sigma = sweep_unit(corner, width, length, work)
                    print(f"{corner:8} {width:6} {length:5} {vsg:6.3f} V {mean * 1e9:6.1f} nA {sigma * 100:5.2f} %", flush=True)
        if "drift" not in arguments.only:
            return 0

        # sweep each process from -40 to 125 C
        print("process  resistor   w     l    n   R(27 C)   IB(27 C)  IBxR -40 C  IBxR 125 C")
        for process in PROCESSES:
            print(f"sweep {process}", flush=True)
            rows = sweep(process, work)
            current = abs(at(rows, 27.0)[0])
            for index, (name, width, length, segments) in enumerate(CANDIDATES):
                resistance = at(rows, 27.0)[index + 1] / 1e-6
                cold, hot = drift(rows, index + 1)
                print(f"{process:8} {name:9} {width:5} {length:6} {segments:2} {resistance:8.0f}  {current * 1e6:6.3f} uA"
                      f"  {cold * 100:+6.2f} %    {hot * 100:+6.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
