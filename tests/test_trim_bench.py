import json
import os
import stat
import subprocess
import sys

import pytest

from toprung import trim, trim_bench

# A stand-in for ngspice that answers the trim bench's two decks from a model of the part. It
# refuses trim and code inputs that are neither 0 nor the supply, fails the deck named in crash,
# and logs what each deck asked for.
SIMULATOR = r'''
import json, os, re, sys

config = json.load(open(os.environ["FAKE_NGSPICE"]))
deck = open(sys.argv[-1]).read()
control = deck.split(".control", 1)[1].split(".endc", 1)[0].splitlines()


def output(code, supply, temp):
    volts = config["base"] * 1.005 ** code * (1 + 0.01 * (supply - 1.8)) * (1 + 0.001 * (temp - 27))
    return volts * (1.01 if code == config.get("glitch") else 1.0)


def level(value, supply, name):
    if abs(value) > 1e-9 and abs(value - supply) > 1e-9:
        sys.exit(f"{name} driven to {value} V on a {supply} V supply")
    return value > supply / 2


state = {"supply": None, "temp": None, "vt": [0.0] * 6, "vp": [None] * 8}
log = {"deck": os.path.basename(sys.argv[-1]), "ops": []}
if log["deck"] == config.get("crash"):
    print("Error: no convergence in the operating point")
    sys.exit(1)
reading = None
for line in control:
    words = line.split()
    if line.startswith("alter vsup dc ="):
        state["supply"] = float(words[-1])
    elif line.startswith("option temp ="):
        state["temp"] = float(words[-1])
    elif re.match(r"alter vt\d dc =", line):
        state["vt"][int(line[8])] = float(words[-1])
    elif re.match(r"alter vp\d dc =", line):
        state["vp"][int(line[8])] = float(words[-1])
    elif line.startswith("tran"):
        stop = float(words[2])
        pwl = {}
        for source in re.finditer(r"(?m)^VT(\d) t\ds 0 pwl\((.*)\)$", open("inputs.inc").read()):
            numbers = [float(word) for word in source[2].split()]
            pwl[int(source[1])] = list(zip(numbers[::2], numbers[1::2]))

        def at(points, time):
            for (time0, value0), (time1, value1) in zip(points, points[1:]):
                if time0 <= time <= time1:
                    return value0 + (value1 - value0) * (time - time0) / (time1 - time0)
            return points[-1][1]

        rows = []
        for step in range(int(round(stop / 10e-9)) + 1):
            time = step * 10e-9
            code = sum(1 << bit for bit in range(6) if at(pwl[bit], time) > state["supply"] / 2)
            rows.append(f" {time:.12e} {output(code, state['supply'], state['temp']):.12e}")
        log["tran"] = {"supply": state["supply"], "temp": state["temp"], "vp": state["vp"], "sources": sorted(pwl)}
    elif line.startswith("wrdata"):
        open(words[1], "w").write("\n".join(rows) + "\n")
    elif line == "op":
        supply = state["supply"]
        code = sum(1 << bit for bit in range(6) if level(state["vt"][bit], supply, f"VT{bit}"))
        for bit in range(8):
            if not level(state["vp"][bit], supply, f"VP{bit}"):
                sys.exit(f"VP{bit} is low at an operating point")
        reading = output(code, supply, state["temp"]) + config.get("repeat", 0.0)
        log["ops"].append({"code": code, "supply": supply, "temp": state["temp"]})
    elif line.startswith("echo"):
        print(line.split('"')[1].replace("$&reading", repr(reading)))
with open(config["log"], "a") as handle:
    handle.write(json.dumps(log) + "\n")
'''

# the part reads the target at trim code 40.3 at 1.8 V and 27 C
BASE_V = 1.2 * 255 / 256 / 1.005 ** 40.3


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
        config = {"base": BASE_V, "log": str(tmp_path / "log.jsonl"), **config}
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


def error_pct(code, supply):
    return 100 * (trim.full_scale(BASE_V * 1.005 ** code * (1 + 0.01 * (supply - 1.8))) / 1.2 - 1)


def test_trim_bench_reads_every_code_and_judges_the_part(bench, capsys):
    start, log = bench
    assert start() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["trim_accepted"] == 1
    assert figures["sweep_code0_v"] == pytest.approx(BASE_V, rel=1e-5)
    assert figures["sweep_code63_v"] == pytest.approx(BASE_V * 1.005 ** 63, rel=1e-5)
    assert figures["code"] == 40
    assert figures["repeat_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["fs_error_pct"] == pytest.approx(error_pct(40, 1.62), abs=1e-4)
    assert figures["fs_error_untrimmed_pct"] == pytest.approx(error_pct(32, 1.62), abs=1e-4)
    assert figures["fs_error_1v62_pct"] == pytest.approx(error_pct(40, 1.62), abs=1e-4)
    assert figures["fs_error_1v98_pct"] == pytest.approx(error_pct(40, 1.98), abs=1e-4)

    readings, judged = log()
    assert readings["tran"] == {"supply": 1.8, "temp": 27.0, "vp": [1.8] * 8, "sources": list(range(6))}
    assert [(op["code"], op["supply"], op["temp"]) for op in judged["ops"]] == \
        [(40, 1.62, 27.0), (40, 1.62, 27.0), (40, 1.98, 27.0), (32, 1.62, 27.0), (40, 1.8, 27.0)]


@pytest.mark.parametrize("offset, passes", [(0.4e-3, True), (0.6e-3, False), (-0.6e-3, False)])
def test_trim_bench_needs_the_judging_run_to_repeat_the_sweep(bench, offset, passes):
    start, _ = bench
    if passes:
        assert start(repeat=offset) == 0
    else:
        with pytest.raises(trim_bench.BenchError, match="away from the sweep"):
            start(repeat=offset)


def test_trim_bench_judges_the_sweep_at_the_trim_supply(bench, capsys):
    # code 62 reads 1.45 V, below the clip level at 1.8 V but above it at the corner's 1.62 V
    start, _ = bench
    assert start(base=1.45 / 1.005 ** 62 / 1.01, glitch=62) == 0
    assert "trim refused: trim step from code 61 to 62" in capsys.readouterr().out


def test_trim_bench_reports_a_refused_part_as_a_figure(bench):
    # a wrong tap at code 36 steps full scale by 1.5% from code 35
    start, log = bench
    done = start(program=True, glitch=36)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "trim refused: trim step from code 35 to 36" in done.stdout
    figures = printed(done.stdout)
    assert sorted(figures) == ["sweep_code0_v", "sweep_code63_v", "trim_accepted"]
    assert figures["trim_accepted"] == 0
    assert [run["deck"] for run in log()] == ["readings.sp"]


@pytest.mark.parametrize("deck", ["readings.sp", "judged.sp"])
def test_trim_bench_still_fails_when_a_simulation_fails(bench, deck):
    start, _ = bench
    done = start(program=True, crash=deck)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert f"trim failed: ngspice failed in {deck}" in done.stderr
    assert "trim_accepted" not in done.stdout
