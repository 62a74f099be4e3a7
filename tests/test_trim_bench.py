import json
import os
import stat
import subprocess
import sys

import pytest

from toprung import trim, trim_bench

# A stand-in for ngspice that answers the trim bench's three decks from a model of the part. It
# refuses trim, offset and code inputs that are neither 0 nor the supply, fails the deck named in
# crash, and logs what each deck asked for.
SIMULATOR = r"""
import json, os, re, sys

config = json.load(open(os.environ["FAKE_NGSPICE"]))
deck = open(sys.argv[-1]).read()
netlist, control = deck.split(".control", 1)
control = control.split(".endc", 1)[0].splitlines()
sources = netlist + open("inputs.inc").read()


def output(code, gain, offset, supply, temp):
    full = config["base"] * 1.005 ** gain * (1 + 0.01 * (supply - 1.8)) * (1 + 0.001 * (temp - 27))
    full *= 1.01 if gain == config.get("glitch") else 1.0
    step = config.get("step", 1.8e-3) * (0 if offset == config.get("unmoved") else 1)
    return code / 255 * full + config.get("offset", 0.0) + (offset - 16) * step


def level(value, supply, name):
    if abs(value) > 1e-9 and abs(value - supply) > 1e-9:
        sys.exit(f"{name} driven to {value} V on a {supply} V supply")
    return value > supply / 2


def waveform(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[::2], numbers[1::2]))


def at(points, time):
    for (time0, value0), (time1, value1) in zip(points, points[1:]):
        if time0 <= time <= time1:
            return value0 + (value1 - value0) * (time - time0) / (time1 - time0)
    return points[-1][1]


state = {"supply": None, "temp": None, "vt": [None] * 6, "vo": [None] * 5, "vp": [None] * 8}
shapes = {}
for source in re.finditer(r"(?m)^V([TOP])(\d) \S+ 0 (?:pwl\((.*)\)|(\S+))$", sources):
    name = "v" + source[1].lower()
    if source[3] is not None:
        shapes[(name, int(source[2]))] = waveform(source[3])
    else:
        state[name][int(source[2])] = float(source[4])
log = {"deck": os.path.basename(sys.argv[-1]), "ops": []}
if log["deck"] == config.get("crash"):
    print("Error: no convergence in the operating point")
    sys.exit(1)


def value(name, bit, time):
    points = shapes.get((name, bit))
    return at(points, time) if points else state[name][bit]


def word(name, bits, time):
    supply = state["supply"]
    return sum(1 << bit for bit in range(bits) if level(value(name, bit, time), supply, f"{name.upper()}{bit}"))


reading = None
for line in control:
    words = line.split()
    if line.startswith("alter vsup dc ="):
        state["supply"] = float(words[-1])
    elif line.startswith("option temp ="):
        state["temp"] = float(words[-1])
    elif re.match(r"alter v[top]\d dc =", line):
        state[line[6:8]][int(line[8])] = float(words[-1])
        shapes.pop((line[6:8], int(line[8])), None)
    elif line.startswith("tran"):
        stop = float(words[2])
        rows = []
        for step in range(int(round(stop / 10e-9)) + 1):
            time = step * 10e-9
            volts = output(word("vp", 8, time), word("vt", 6, time), word("vo", 5, time), state["supply"], state["temp"])
            rows.append(f" {time:.12e} {volts:.12e}")
        log["tran"] = {"supply": state["supply"], "temp": state["temp"], "stepped": sorted(f"{name}{bit}" for name, bit in shapes)}
    elif line.startswith("wrdata"):
        open(words[1], "w").write("\n".join(rows) + "\n")
    elif line == "op":
        args = (word("vp", 8, 0), word("vt", 6, 0), word("vo", 5, 0))
        reading = output(*args, state["supply"], state["temp"]) + config.get("repeat", 0.0)
        log["ops"].append({"code": args[0], "gain": args[1], "offset": args[2], "supply": state["supply"], "temp": state["temp"]})
    elif line.startswith("echo"):
        print(line.split('"')[1].replace("$&reading", repr(reading)))
with open(config["log"], "a") as handle:
    handle.write(json.dumps(log) + "\n")
"""

# the part reads the target at gain code 40.3 at 1.8 V and 27 C, and its output offset is -5.3 mV,
# so the intercept of 2.34375 mV lies 4.2 steps of 1.8 mV above offset code 16
BASE_V = 1.2 * 255 / 256 / 1.005 ** 40.3
OFFSET_V = -5.3e-3


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    simulator = tools / "ngspice"
    simulator.write_text(f"#!{sys.executable}\n{SIMULATOR}")
    simulator.chmod(simulator.stat().st_mode | stat.S_IEXEC)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("FAKE_NGSPICE", str(tmp_path / "fake.json"))

    def start(program=False, **config):
        config = {"base": BASE_V, "offset": OFFSET_V, "log": str(tmp_path / "log.jsonl"), **config}
        (tmp_path / "fake.json").write_text(json.dumps(config))
        (tmp_path / "log.jsonl").unlink(missing_ok=True)
        if not program:
            return trim_bench.main()
        # run the bench as signoff does, to see its exit status
        return subprocess.run([sys.executable, "-m", "toprung.trim_bench"], cwd=trim_bench.ROOT, capture_output=True, text=True)

    def log():
        return [json.loads(line) for line in (tmp_path / "log.jsonl").read_text().splitlines()]

    return start, log


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def error_pct(code, offset_code, supply):
    volts = BASE_V * 1.005 ** code * (1 + 0.01 * (supply - 1.8)) + OFFSET_V + (offset_code - 16) * 1.8e-3
    return 100 * (trim.full_scale(volts) / 1.2 - 1)


def test_trim_bench_reads_every_code_and_judges_the_part(bench, capsys):
    start, log = bench
    assert start() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["trim_accepted"] == 1
    assert figures["offset_code"] == 20
    assert figures["intercept_untrimmed_mv"] == pytest.approx(-5.3, abs=1e-6)
    assert figures["offset_sweep_code0_mv"] == pytest.approx(-5.3 - 16 * 1.8, abs=1e-6)
    assert figures["offset_sweep_code31_mv"] == pytest.approx(-5.3 + 15 * 1.8, abs=1e-6)
    assert figures["intercept_mv"] == pytest.approx(-5.3 + 4 * 1.8, abs=1e-6)
    # the offset adds 1.9 mV at code 20, which moves the gain target from code 40.3 to 40.0
    assert figures["code"] == 40
    assert figures["sweep_code0_v"] == pytest.approx(BASE_V + OFFSET_V + 4 * 1.8e-3, rel=1e-5)
    assert figures["sweep_code63_v"] == pytest.approx(BASE_V * 1.005 ** 63 + OFFSET_V + 4 * 1.8e-3, rel=1e-5)
    assert figures["repeat_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["fs_error_pct"] == pytest.approx(error_pct(40, 20, 1.62), abs=1e-4)
    assert figures["fs_error_untrimmed_pct"] == pytest.approx(error_pct(32, 16, 1.62), abs=1e-4)
    assert figures["fs_error_1v62_pct"] == pytest.approx(error_pct(40, 20, 1.62), abs=1e-4)
    assert figures["fs_error_1v98_pct"] == pytest.approx(error_pct(40, 20, 1.98), abs=1e-4)

    offsets, readings, judged = log()
    assert offsets["tran"] == {"supply": 1.8, "temp": 27.0, "stepped": [*(f"vo{bit}" for bit in range(5)), *(f"vp{bit}" for bit in range(8))]}
    assert readings["tran"] == {"supply": 1.8, "temp": 27.0, "stepped": [f"vt{bit}" for bit in range(6)]}
    assert [(op["code"], op["gain"], op["offset"], op["supply"], op["temp"]) for op in judged["ops"]] == \
        [(255, 40, 20, 1.62, 27.0), (255, 40, 20, 1.62, 27.0), (255, 40, 20, 1.98, 27.0), (255, 32, 16, 1.62, 27.0),
         (255, 40, 20, 1.8, 27.0)]


@pytest.mark.parametrize("offset, passes", [(0.4e-3, True), (0.6e-3, False), (-0.6e-3, False)])
def test_trim_bench_needs_the_judging_run_to_repeat_the_sweep(bench, offset, passes):
    start, _ = bench
    if passes:
        assert start(repeat=offset) == 0
    else:
        with pytest.raises(trim_bench.BenchError, match="away from the sweep"):
            start(repeat=offset)


def test_trim_bench_judges_the_sweep_at_the_trim_supply(bench, capsys):
    # gain code 62 reads 1.45 V, below the clip level at 1.8 V but above it at the corner's 1.62 V
    start, _ = bench
    assert start(base=1.45 / 1.005 ** 62 / 1.01, offset=0.0, glitch=62) == 0
    assert "trim refused: trim step from code 61 to 62" in capsys.readouterr().out


SWEEP_ENDS = ["intercept_untrimmed_mv", "offset_sweep_code0_mv", "offset_sweep_code31_mv"]


# a wrong tap at gain code 36 steps full scale by 1.5% from code 35; offset code 8 reads as code 16 does
@pytest.mark.parametrize("fault, message, figures, decks", [
    ({"glitch": 36}, "trim step from code 35 to 36", SWEEP_ENDS + ["sweep_code0_v", "sweep_code63_v"], ["offsets.sp", "readings.sp"]),
    ({"unmoved": 8}, "offset step from code 7 to 8", SWEEP_ENDS, ["offsets.sp"])], ids=["gain", "offset"])
def test_trim_bench_reports_a_refused_part_as_a_figure(bench, fault, message, figures, decks):
    start, log = bench
    done = start(program=True, **fault)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert f"trim refused: {message}" in done.stdout
    printed_figures = printed(done.stdout)
    assert sorted(printed_figures) == sorted(figures + ["trim_accepted"])
    assert printed_figures["trim_accepted"] == 0
    assert [run["deck"] for run in log()] == decks


@pytest.mark.parametrize("offset, message", [(-5.3e-3 - 17 * 1.8e-3, "bracket the intercept"), (4e-3 + 16 * 1.8e-3, "bracket the intercept")])
def test_trim_bench_refuses_an_offset_out_of_range(bench, offset, message):
    start, _ = bench
    done = start(program=True, offset=offset)
    assert done.returncode == 0
    assert message in done.stdout
    assert printed(done.stdout)["trim_accepted"] == 0


@pytest.mark.parametrize("deck", ["offsets.sp", "readings.sp", "judged.sp"])
def test_trim_bench_still_fails_when_a_simulation_fails(bench, deck):
    start, _ = bench
    done = start(program=True, crash=deck)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert f"trim failed: ngspice failed in {deck}" in done.stderr
    assert "trim_accepted" not in done.stdout
