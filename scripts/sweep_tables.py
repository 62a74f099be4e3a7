#!/usr/bin/env python3
"""Sizing tables from ngspice: gm/ID, ID/W, VGS, VTH, gds, switch resistance, inverter delay, off-state leakage."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = [("tt", "tt", 1.80, 27), ("ss_cold", "ss", 1.62, -40), ("ss_hot", "ss", 1.62, 125),
           ("ff_cold", "ff", 1.98, -40), ("ff_hot", "ff", 1.98, 125)]
DEVICES = {"nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8]),
           "nfet_01v8_lvt": ("n", [0.5, 1, 2, 4]),
           "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8])}
WIDTH = 10.0
VDS = 0.6
BODY_VSB = [0.0]
LEAKAGE_DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"]
LEAKAGE_LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2]
TABLES = ["mos", "switch", "inverter", "leakage"]

INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def run_deck(folder, text):
    (folder / ".spiceinit").write_text(INIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0 or "error" in done.stdout.lower().replace("reltol", ""):
        bad = [line for line in done.stdout.splitlines() if "rror" in line]
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3]}")
    return done.stdout


def read_table(path, names):
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        # wrdata writes the scale before every vector
        rows.append(dict(zip(names, values[1::2])) | {"sweep": values[0]})
    return rows


def mos_deck(device, kind, length, corner):
    name, process, vdd, temp = corner
    sign = 1 if kind == "n" else -1
    device_node = f"@m.xm1.msky130_fd_pr__{device}"
    area = f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * (WIDTH + 0.29):.3f} ps={2 * (WIDTH + 0.29):.3f}"
    saves = " ".join(f"{device_node}[{part}]" for part in ("id", "gm", "gds", "vth", "vdsat", "cgg"))
    return f"""* {device} L={length} at {name}
.lib {LIBRARY} {process}
.temp {temp}
XM1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {area}
Vd d 0 {sign * VDS}
Vg g 0 0
.control
save {saves}
dc Vg 0 {sign * vdd} {sign * 0.01}
wrdata mos.txt {saves}
.endc
.end
"""


def sweep_mos(work, device, kind, length, corner):
    folder = Path(tempfile.mkdtemp(dir=work))
    run_deck(folder, mos_deck(device, kind, length, corner))
    rows = []
    for row in read_table(folder / "mos.txt", ["id", "gm", "gds", "vth", "vdsat", "cgg"]):
        current = abs(row["id"])
        if current < 1e-12:
            continue
        rows.append({"corner": corner[0], "device": device, "l_um": length, "vgs": abs(row["sweep"]),
                     "id_per_w": current / WIDTH, "gm_id": row["gm"] / current, "gds_id": row["gds"] / current,
                     "vth": abs(row["vth"]), "vdsat": abs(row["vdsat"]), "ft_hz": row["gm"] / (2 * 3.14159265 * max(abs(row["cgg"]), 1e-18))})
    return rows


def switch_deck(corner):
    name, process, vdd, temp = corner
    lines = [f"* switch resistance at {name}", f".lib {LIBRARY} {process}", f".temp {temp}"]
    cases = []
    for device in ("nfet_01v8", "nfet_01v8_lvt"):
        for index, source in enumerate((0.0, 0.3, 0.6)):
            label = f"{device}_{index}"
            lines += [f"XM{label} d{label} g{label} s{label} 0 sky130_fd_pr__{device} w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6",
                      f"VS{label} s{label} 0 {source}", f"VD{label} d{label} 0 {source + 0.01}", f"VG{label} g{label} 0 {vdd}"]
            cases.append((device, source, label))
    lines += [".control", "op"] + [f"print i(vd{label})" for _, _, label in cases] + [".endc", ".end"]
    return "\n".join(lines) + "\n", cases


def printed_currents(output, source, labels):
    """Magnitudes of the currents that ngspice printed as i(SOURCELABEL) = value, by label."""
    wanted = {f"i({source}{label})".lower(): label for label in labels}
    currents = {}
    for line in output.split("\n"):
        name, _, value = line.partition("=")
        if name.strip().lower() in wanted:
            currents[wanted[name.strip().lower()]] = abs(float(value))
    return currents


def sweep_switch(work, corner):
    folder = Path(tempfile.mkdtemp(dir=work))
    text, cases = switch_deck(corner)
    currents = printed_currents(run_deck(folder, text), "vd", [label for _, _, label in cases])
    rows = [{"corner": corner[0], "device": device, "l_um": 0.15, "vsource": source, "vgate": corner[2],
             "ron_ohm_um": 0.01 / currents[label] * 10} for device, source, label in cases if label in currents]
    if len(rows) != len(cases):
        raise RuntimeError(f"switch sweep at {corner[0]} printed {len(rows)} of {len(cases)} currents")
    return rows


def inverter_deck(corner):
    name, process, vdd, temp = corner
    stages = []
    for index in range(4):
        stages.append(f"XP{index} n{index + 1} n{index} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
        stages.append(f"XN{index} n{index + 1} n{index} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
        for load in range(3):
            stages.append(f"XLP{index}_{load} l{index}_{load} n{index + 1} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
            stages.append(f"XLN{index}_{load} l{index}_{load} n{index + 1} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    return "\n".join([f"* inverter FO4 at {name}", f".lib {LIBRARY} {process}", f".temp {temp}", f"Vdd vdd 0 {vdd}",
                      f"Vin n0 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)", *stages, ".control", "tran 5p 12n",
                      f"meas tran tphl trig v(n1) val={vdd / 2} rise=1 targ v(n2) val={vdd / 2} fall=1",
                      f"meas tran tplh trig v(n1) val={vdd / 2} fall=1 targ v(n2) val={vdd / 2} rise=1",
                      ".endc", ".end"]) + "\n"


def sweep_inverter(work, corner):
    folder = Path(tempfile.mkdtemp(dir=work))
    output = run_deck(folder, inverter_deck(corner))
    found = {}
    for line in output.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0] in ("tphl", "tplh") and words[1] == "=":
            found[words[0]] = float(words[2])
    if set(found) != {"tphl", "tplh"}:
        raise RuntimeError(f"inverter delay at {corner[0]} not measured")
    return [{"corner": corner[0], "inverter": "n1/p2 x L0.15, fanout 4", "tphl_ps": found["tphl"] * 1e12, "tplh_ps": found["tplh"] * 1e12}]


def leakage_deck(corner):
    name, process, vdd, temp = corner
    lines = [f"* off-state leakage at {name}", f".lib {LIBRARY} {process}", f".temp {temp}"]
    cases = []
    for device in LEAKAGE_DEVICES:
        rail = "vdd" if device.startswith("p") else "0"
        drain = "0" if device.startswith("p") else "vdd"
        for index, length in enumerate(LEAKAGE_LENGTHS):
            label = f"{device}_{index}"
            lines += [f"VM{label} {drain} d{label} 0",
                      f"XM{label} d{label} {rail} {rail} {rail} sky130_fd_pr__{device} w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58"]
            cases.append((device, length, label))
    lines += [f"Vdd vdd 0 {vdd}", ".control", "op"] + [f"print i(vm{label})" for _, _, label in cases] + [".endc", ".end"]
    return "\n".join(lines) + "\n", cases


def sweep_leakage(work, corner):
    folder = Path(tempfile.mkdtemp(dir=work))
    text, cases = leakage_deck(corner)
    currents = printed_currents(run_deck(folder, text), "vm", [label for _, _, label in cases])
    rows = [{"corner": corner[0], "device": device, "l_um": length, "vds": corner[2], "ioff_na_per_um": currents[label] * 1e9}
            for device, length, label in cases if label in currents]
    if len(rows) != len(cases):
        raise RuntimeError(f"leakage sweep at {corner[0]} printed {len(rows)} of {len(cases)} currents")
    return rows


def write(path, rows, generator_note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator_note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "tables"))
    parser.add_argument("--jobs", type=int, default=max(1, min(8, os.cpu_count() or 1)))
    parser.add_argument("--only", nargs="+", choices=TABLES, default=TABLES, help="tables to write")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    note = "generated by scripts/sweep_tables.py from the kit's ngspice models; do not edit"

    with tempfile.TemporaryDirectory() as work, ThreadPoolExecutor(arguments.jobs) as pool:
        # sweep every device, length and corner
        if "mos" in arguments.only:
            jobs = {(device, length, corner[0]): pool.submit(sweep_mos, work, device, kind, length, corner)
                    for device, (kind, lengths) in DEVICES.items() for length in lengths for corner in CORNERS}
            mos = []
            for key, job in jobs.items():
                print(f"sweep {' '.join(map(str, key))}", flush=True)
                mos += job.result()
            write(out / "mos.csv", mos, note + f"; W={WIDTH} um, |VDS|={VDS} V, VSB=0")

        # switches, inverters and off devices at each corner
        if "switch" in arguments.only:
            switches = [pool.submit(sweep_switch, work, corner) for corner in CORNERS]
            write(out / "switch.csv", [row for job in switches for row in job.result()], note + "; VDS=10 mV")
        if "inverter" in arguments.only:
            inverters = [pool.submit(sweep_inverter, work, corner) for corner in CORNERS]
            write(out / "inverter.csv", [row for job in inverters for row in job.result()], note)
        if "leakage" in arguments.only:
            print("sweep off-state leakage", flush=True)
            leakage = [pool.submit(sweep_leakage, work, corner) for corner in CORNERS]
            write(out / "leakage.csv", [row for job in leakage for row in job.result()],
                  note + "; W=1 um, VGS=0, |VDS|=corner supply, VSB=0")
    print(f"tables written to {out}")


if __name__ == "__main__":
    sys.exit(main())
