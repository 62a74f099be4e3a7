import math
import numpy
import pytest

from toprung import measure, post, sequence, trim

LSB = 1.2 / 256


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def state_row(code, vref=0.6, out=None, gates=None, supply=1.8):
    """One recorded operating point: every GR gate high and GG gate low except the termination leg's."""
    out = 2 * vref * code / 256 if out is None else out
    gates = gates or [value for leg in range(9) for value in ((supply, 0.0) if leg < 8 else (0.0, supply))]
    return [0.0, code, vref, out, *gates]


def write_state(folder, rows):
    (folder / "state.txt").write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def ideal(code, offset=0.0):
    return offset + LSB * code


def test_function_error_finds_the_worst_code_in_either_order():
    for first, second in ((0.4, -0.7), (-0.7, 0.4)):
        readings = {code: ideal(code) for code in sequence.FUNCTION.codes}
        readings[64] += first * LSB
        readings[192] += second * LSB
        result = post.function_error(readings)
        assert result["max_error_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_function_error_ignores_codes_below_8_and_offset():
    readings = {code: ideal(code, 0.01) for code in sequence.FUNCTION.codes}
    readings[0] += 3 * LSB
    assert post.function_error(readings)["max_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_function_error_needs_the_endpoints():
    readings = {code: ideal(code) for code in sequence.FUNCTION.codes if code != 8}
    with pytest.raises(measure.MeasureError):
        post.function_error(readings)
    readings = {code: ideal(255 - code) for code in sequence.FUNCTION.codes}
    with pytest.raises(measure.MeasureError):
        post.function_error(readings)


def waveform(steps, value):
    rows = []
    for index, code in enumerate(steps.codes):
        start = index * steps.dwell_s
        for fraction in (0.1, 0.5, 0.97, 0.99, 0.999):
            rows.append([start + fraction * steps.dwell_s, value(code)])
    return rows


def test_staircase_reads_each_dwell():
    readings = post.staircase(waveform(sequence.FUNCTION, ideal), sequence.FUNCTION)
    assert readings[128] == pytest.approx(ideal(128))
    assert set(readings) == set(sequence.FUNCTION.codes)


def test_staircase_fails_on_a_short_run():
    rows = waveform(sequence.FUNCTION, ideal)[:-8]
    with pytest.raises(measure.MeasureError):
        post.staircase(rows, sequence.FUNCTION)


def write_startup(folder, final, settle_at):
    (folder / "startup_final.txt").write_text(f" 0.0 {final}\n")
    lines = []
    for step in range(1201):
        time = step * 0.1e-6
        value = final if time >= settle_at else 0.0
        if 60e-6 <= time < 70.001e-6 + 2e-6:
            value = 0.0
        lines.append(f" {time:.9e} {value:.6f}")
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


def test_startup_times_both_events(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_startup(tmp_path, 0.6, 12e-6)
    assert post.main(["startup", "--down", "60e-6", "--release", "70.001e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["ramp_us"]) == pytest.approx(12.0, abs=0.15)
    assert float(printed["release_us"]) == pytest.approx(2.0, abs=0.15)
    assert float(printed["time_us"]) == pytest.approx(12.0, abs=0.15)


def test_startup_fails_when_the_reference_never_starts(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_startup(tmp_path, 0.0, 0.0)
    assert post.main(["startup", "--down", "60e-6", "--release", "70.001e-6"]) == 1


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for command in (["linearity"], ["function"], ["stability"], ["settling", "--edges", "1e-6,2e-6", "--stop", "3e-6", "--codes", "0,255,0"]):
        assert post.main(command) == 1


def frequencies():
    return [10 ** (2 + index / 25) for index in range(200)]


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_loop(folder, name, gain, first, second, output=300.0, load=5000.0):
    if not (folder / "state.txt").exists():
        write_state(folder, [state_row(code) for code in (0, 85, 255)])
    """Both injections into a driver -A V(load side) behind an output resistance, into a load resistor."""
    voltage_rows, current_rows = [], []
    for frequency in frequencies():
        amplifier = two_pole(frequency, gain, first, second) * (load + output) / load
        # unknowns: driver side, load side, current from driver to load
        matrix = numpy.array([[-1, -amplifier, -output], [-1, 1, 0], [0, 1 / load, -1]], dtype=complex)
        driver, load_side, _ = numpy.linalg.solve(matrix, numpy.array([0, 1, 0], dtype=complex))
        _, _, from_driver = numpy.linalg.solve(matrix, numpy.array([0, 0, 1], dtype=complex))
        into_load = from_driver + 1
        voltage_rows.append(f"{frequency:.6e} {driver.real:.9e} {driver.imag:.9e} {frequency:.6e} {load_side.real:.9e} {load_side.imag:.9e}")
        current_rows.append(f"{frequency:.6e} {from_driver.real:.9e} {from_driver.imag:.9e} {frequency:.6e} {into_load.real:.9e} {into_load.imag:.9e}")
    (folder / f"loop_{name}_v.txt").write_text("\n".join(voltage_rows) + "\n")
    (folder / f"loop_{name}_i.txt").write_text("\n".join(current_rows) + "\n")


def test_stability_reports_the_worst_margin(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loop(tmp_path, "ref_t0_c0", 1e4, 100, 20e6)
    write_loop(tmp_path, "ref_t63_c0", 1e4, 100, 1e6)
    write_loop(tmp_path, "out_t0_c0", 1e4, 100, 2e6)
    assert post.main(["stability", "--loops", "ref_t0_c0,ref_t63_c0,out_t0_c0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    near, _ = measure.phase_margin(frequencies(), [two_pole(frequency, 1e4, 100, 1e6) for frequency in frequencies()])
    far, _ = measure.phase_margin(frequencies(), [two_pole(frequency, 1e4, 100, 20e6) for frequency in frequencies()])
    assert float(printed["ref_pm_deg"]) == pytest.approx(near, abs=0.5)
    assert float(printed["ref_t0_c0_pm_deg"]) == pytest.approx(far, abs=0.5)
    assert far - near > 20


def rise(since, peak):
    """A 1.195 V rise: one pole of 40 ns, or with peak, a ringing rise that overshoots by about peak."""
    if peak == 0:
        return 1.195 * (1 - math.exp(-since / 40e-9))
    decay = -100e-9 / math.log(peak / 1.195)
    return 1.195 * (1 - math.exp(-since / decay) * math.cos(2 * math.pi * since / 200e-9))


def write_settling(folder, peaks):
    """Code 0, then 255 at 2 us with a ringing rise, 0 at 3.5 us, and 255 again at 5 us; VREF dips after each edge."""
    lines = []
    for step in range(6501):
        time = step * 1e-9
        out, vref = 0.0, 0.6
        for edge, (peak, dip) in zip((2e-6, 3.5e-6, 5e-6), peaks):
            if time >= edge:
                since = time - edge
                if edge == 3.5e-6:
                    out = 1.195 * math.exp(-since / 20e-9)
                else:
                    out = rise(since, peak)
                vref = 0.6 - dip * math.exp(-since / 10e-9)
        lines.append(f"{time:.9e} {out:.9e} {time:.9e} {vref:.9e}")
    (folder / "settling.txt").write_text("\n".join(lines) + "\n")


def settling_printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)}


def test_settling_from_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_settling(tmp_path, [(0.0, 0.05), (0.0, 0.02), (0.0, 0.01)])
    assert post.main(["settling", "--edges", "2e-6,3.5e-6,5e-6", "--stop", "6.5e-6", "--codes", "0,255,0,255"]) == 0
    printed = settling_printed(capsys)
    assert printed["rise_ns"] == pytest.approx(40 * 6.232, rel=0.02)
    assert printed["fall_ns"] == pytest.approx(20 * 6.232, rel=0.02)
    assert printed["vref_recovery_ns"] == pytest.approx(10 * math.log(0.05 / (1.2 / 1024)), rel=0.05)
    assert printed["vref_excursion_mv"] == pytest.approx(50, rel=0.01)
    assert printed["overshoot_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("first, later", [(0.08, 0.02), (0.02, 0.08)])
def test_settling_takes_the_worst_edge_in_either_order(tmp_path, monkeypatch, capsys, first, later):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_settling(tmp_path, [(first, 0.03), (0.0, 0.01), (later, 0.07)])
    assert post.main(["settling", "--edges", "2e-6,3.5e-6,5e-6", "--stop", "6.5e-6", "--codes", "0,255,0,255"]) == 0
    printed = settling_printed(capsys)
    expected = max(measure.overshoot(*sine_peak(peak)) for peak in (first, later))
    assert printed["overshoot_mv"] == pytest.approx(1e3 * expected, rel=0.02)
    assert printed["overshoot_mv"] > 40
    assert printed["vref_excursion_mv"] == pytest.approx(70, rel=0.01)


def sine_peak(peak):
    times = [index * 1e-9 for index in range(1500)]
    values = [rise(time, peak) for time in times]
    return times, values, 0.0, 1.5e-6, 0.0, 1.195


def test_settling_refuses_bad_edges(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_settling(tmp_path, [(0.0, 0.05), (0.0, 0.02), (0.0, 0.01)])
    for edges in ("2e-6", "3.5e-6,2e-6", "2e-6,x", ""):
        assert post.main(["settling", "--edges", edges, "--stop", "6.5e-6", "--codes", "0,255,0,255"]) == 1
    assert post.main(["settling", "--edges", "2e-6,3.5e-6", "--stop", "3e-6", "--codes", "0,255,0"]) == 1


# Each dwell starts far from its code and then drifts through it, so a reading taken at any moment but
# 10 ns before the code changes is off by 0.1 LSB a nanosecond.
DRIFT = 0.1 * LSB / 1e-9


def drifting(codes, dwell, value, lead=()):
    return drifting_steps([(code, length) for code, length in (*lead, *((code, dwell) for code in codes))], value)


def drifting_steps(steps, value):
    """Rows that start far from each code and drift through it 10 ns before the next change."""
    rows, start = [], 0.0
    for code, length in steps:
        moment = start + length - 10e-9
        rows.append([start + 0.05 * length, value(code) + 0.3])
        for before in (40e-9, 27e-9, 12e-9, 7e-9):
            time = start + length - before
            rows.append([time, value(code) + DRIFT * (time - moment)])
        start += length
    return rows


def sequence_rows(steps, value):
    return drifting_steps([(code, dwell) for code, _, dwell in steps.schedule()], value)


def bent(code):
    return ideal(code) + 0.2 * LSB * math.sin(code)


FUNCTION_CODES = (0, 8, 255, 127, 128, 16, 64, 63, 85, 170, 129, 191, 192, 32, 31, 223, 224, 254, 4, 100, 63, 64, 192, 191, 128, 127)
# the same codes again in the 0.6 V range, marked by bit 8
BOTH_RANGES = FUNCTION_CODES + tuple(code + 256 for code in FUNCTION_CODES)


def ranged(code, offset=0.0):
    """The ideal output of a function step code: codes from 256 up are in the 0.6 V range."""
    return offset + (LSB / 2 * (code - 256) if code >= 256 else LSB * code)


@pytest.mark.parametrize("steps, codes, dwell", [(sequence.LINEARITY, sequence.gray(256), 0.5e-6), (sequence.TRIM, range(64), 0.5e-6),
                                                 (sequence.FUNCTION, BOTH_RANGES, 1e-6)], ids=["linearity", "trim", "function"])
def test_staircase_reads_10_ns_before_each_change(steps, codes, dwell):
    readings = post.staircase(sequence_rows(steps, bent), steps)
    assert list(readings) == list(dict.fromkeys(codes))
    for code in codes:
        assert readings[code] == pytest.approx(bent(code), abs=0.01 * LSB)


def test_sequences_keep_their_timing():
    assert [(window[0], round(window[1] * 1e9, 3), round(window[2] * 1e9, 3)) for window in sequence.TRIM.reading_windows()[:2]] == \
        [(0, 480.0, 500.0), (1, 980.0, 1000.0)]
    assert sequence.TRIM.pwl(5, high="1.8") == "0 0 1.6e-05 0 1.6002e-05 1.8"
    first_range = ("0 0 2e-06 0 2.001e-06 1 3e-06 1 3.001e-06 0 4e-06 0 4.001e-06 1 5e-06 1 5.001e-06 0 "
                   "9e-06 0 9.001e-06 1 1.3e-05 1 1.3001e-05 0 1.5e-05 0 1.5001e-05 1 1.8e-05 1 1.8001e-05 0 "
                   "2.2e-05 0 2.2001e-05 1 2.5e-05 1 2.5001e-05 0")
    assert sequence.FUNCTION.pwl(7, high="1").startswith(first_range + " 2.8e-05 0 2.8001e-05 1 2.9e-05 1 2.9001e-05 0")
    assert sequence.FUNCTION.pwl(8, high="1") == "0 0 2.6e-05 0 2.6001e-05 1"
    assert sequence.LINEARITY.stop_s == pytest.approx(156e-6)
    assert sequence.LINEARITY.reading_windows()[0][1:] == pytest.approx((12.98e-6, 13e-6))
    assert sequence.LINEARITY.reading_windows()[1][1:] == pytest.approx((13.48e-6, 13.5e-6))
    # a step of bit 3 or higher dwells 1 us: 31 in the Gray staircase and the step from code 8 into it
    assert sum(1 for _, _, dwell in sequence.LINEARITY.schedule()[len(sequence.LINEARITY.lead):] if dwell == 1e-6) == 32
    assert sequence.TRIM.stop_s == pytest.approx(32e-6)
    assert sequence.FUNCTION.stop_s == pytest.approx(52e-6)
    assert sequence.LINEARITY.options == sequence.TRIM.options == (("method", "gear"), ("trtol", 30), ("abstol", 1e-10))
    assert sequence.FUNCTION.options == ()
    assert [(steps.edge_s, steps.step_s) for steps in (sequence.FUNCTION, sequence.LINEARITY, sequence.TRIM)] == \
        [(1e-9, 10e-9), (10e-9, 100e-9), (2e-9, 100e-9)]


def test_linearity_visits_every_code_once_one_bit_at_a_time():
    codes = sequence.LINEARITY.codes
    assert sorted(codes) == list(range(256))
    assert codes[:5] == (0, 1, 3, 2, 6)
    assert all(bin(previous ^ code).count("1") == 1 for previous, code in zip(codes, codes[1:]))


def test_trim_staircase_gives_every_reading_the_procedure_needs():
    readings = post.staircase(drifting(range(64), 0.5e-6, lambda code: 1.0 * 1.005 ** code), sequence.TRIM)
    assert sorted(readings) == list(range(trim.CODES))
    assert trim.choose(readings, 1.8).code == 36


def write_staircase(path, rows):
    path.write_text("\n".join(f"{time:.12e} {value:.12e}" for time, value in rows) + "\n")


def write_function(path, rows, vref=lambda time: 0.6):
    """OUT and VREF in the function bench's columns."""
    path.write_text("\n".join(f"{time:.12e} {value:.12e} {time:.12e} {vref(time):.12e}" for time, value in rows) + "\n")


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_linearity_from_a_staircase(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def value(code):
        return ideal(code, 0.005) + (0.3 * LSB if code == 77 else 0.0)

    write_staircase(tmp_path / "linearity.txt", sequence_rows(sequence.LINEARITY, value))
    assert post.main(["linearity"]) == 0
    printed = printed_figures(capsys)
    assert printed["dnl_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert printed["inl_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert printed["offset_mv"] == pytest.approx(5.0, abs=0.05)
    assert printed["monotonic"] == 1


def test_function_from_a_staircase(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def value(code):
        # 0.6 LSB low at code 170 of the 1.2 V range, 0.3 of its LSB high at code 85 of the 0.6 V range
        return ranged(code, 0.003) + (-0.6 * LSB if code == 170 else 0.0) + (0.3 * LSB / 2 if code == 256 + 85 else 0.0)

    write_function(tmp_path / "function.txt", drifting(BOTH_RANGES, 1e-6, value))
    assert post.main(["function"]) == 0
    printed = printed_figures(capsys)
    assert printed["max_error_lsb"] == pytest.approx(0.6, abs=0.01)
    assert printed["out_code255_v"] == pytest.approx(ideal(255, 0.003), abs=1e-5)
    assert printed["out_code0_mv"] == pytest.approx(3.0, abs=1e-3)
    assert printed["max_error_g1_lsb"] == pytest.approx(0.3, abs=0.01)
    assert printed["out_code255_g1_v"] == pytest.approx(0.003 + 255 * LSB / 2, abs=1e-5)
    assert printed["out_code0_g1_mv"] == pytest.approx(3.0, abs=1e-3)


def test_ladder_from_a_sweep(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    volts = [ideal(code) + (-0.4 * LSB if code == 128 else 0.0) for code in range(256)]
    write_staircase(tmp_path / "ladder.txt", list(enumerate(volts)))
    assert post.main(["ladder"]) == 0
    printed = printed_figures(capsys)
    assert printed["dnl_max_lsb"] == pytest.approx(0.4, abs=1e-4)
    assert printed["lsb_mv"] == pytest.approx(1e3 * LSB, rel=1e-4)


@pytest.mark.parametrize("final, passes", [(0.629, True), (0.631, False), (0.571, True), (0.569, False)])
def test_startup_needs_the_trimmed_output_near_code_128(tmp_path, monkeypatch, final, passes):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_startup(tmp_path, final, 12e-6)
    assert post.main(["startup", "--down", "60e-6", "--release", "70.001e-6"]) == (0 if passes else 1)


@pytest.mark.parametrize("worst_first", [True, False])
def test_stability_takes_the_worst_file_in_either_order(tmp_path, monkeypatch, capsys, worst_first):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    near, far = (1e6, 20e6) if worst_first else (20e6, 1e6)
    write_loop(tmp_path, "ref_a", 1e4, 100, near)
    write_loop(tmp_path, "ref_b", 1e4, 100, 3e6)
    write_loop(tmp_path, "ref_c", 1e4, 100, far)
    write_loop(tmp_path, "out_a", 1e4, 100, 20e6)
    assert post.main(["stability", "--loops", "ref_a,ref_b,ref_c,out_a"]) == 0
    printed = printed_figures(capsys)
    worst, _ = measure.phase_margin(frequencies(), [two_pole(frequency, 1e4, 100, 1e6) for frequency in frequencies()])
    best, crossing = measure.phase_margin(frequencies(), [two_pole(frequency, 1e4, 100, 20e6) for frequency in frequencies()])
    assert printed["ref_pm_deg"] == pytest.approx(worst, abs=0.5)
    assert printed["out_pm_deg"] == pytest.approx(best, abs=0.5)
    assert printed["out_a_crossover_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)
    assert best > 85


@pytest.mark.parametrize("dips", [(0.07, 0.01, 0.03), (0.03, 0.01, 0.07)])
def test_settling_takes_the_worst_vref_edge_in_either_order(tmp_path, monkeypatch, capsys, dips):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_settling(tmp_path, [(0.0, dip) for dip in dips])
    assert post.main(["settling", "--edges", "2e-6,3.5e-6,5e-6", "--stop", "6.5e-6", "--codes", "0,255,0,255"]) == 0
    printed = settling_printed(capsys)
    assert printed["vref_excursion_mv"] == pytest.approx(70, rel=0.01)
    assert printed["vref_recovery_ns"] == pytest.approx(10 * math.log(0.07 / (1.2 / 1024)), rel=0.03)


def write_inputs(folder):
    """Valid files for every post command, with the arguments that read them."""
    write_staircase(folder / "linearity.txt", sequence_rows(sequence.LINEARITY, ideal))
    write_staircase(folder / "ladder.txt", [(code, ideal(code)) for code in range(256)])
    write_function(folder / "function.txt", drifting(BOTH_RANGES, 1e-6, ranged))
    write_settling(folder, [(0.0, 0.05), (0.0, 0.02), (0.0, 0.01)])
    write_startup(folder, 0.6, 12e-6)
    for name in post.STABILITY_LOOPS:
        write_loop(folder, name, 1e4, 100, 2e6)
    return {"linearity": (["linearity"], ["linearity.txt"]),
            "ladder": (["ladder"], ["ladder.txt"]),
            "function": (["function"], ["function.txt"]),
            "settling": (["settling", "--edges", "2e-6,3.5e-6,5e-6", "--stop", "6.5e-6", "--codes", "0,255,0,255"], ["settling.txt"]),
            "startup": (["startup", "--down", "60e-6", "--release", "70.001e-6"], ["startup.txt", "startup_final.txt"]),
            "stability": (["stability"], ["loop_ref_t0_c0_v.txt", "loop_ref_t0_c0_i.txt"]),
            "state": (["state"], ["state.txt"])}


COMMANDS = ("linearity", "ladder", "function", "settling", "startup", "stability", "state")


def garble(path, how):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    words = lines[middle].split()
    if how == "word":
        lines[middle] = " ".join(words[:-1] + ["x"])
    elif how == "nan":
        lines[middle] = " ".join(words[:-1] + ["nan"])
    elif how == "short":
        lines[middle] = " ".join(words[:-1])
    if how == "missing":
        path.unlink()
    else:
        path.write_text("" if how == "empty" else "\n".join(lines) + "\n")


@pytest.mark.parametrize("command", COMMANDS)
def test_valid_inputs_pass(tmp_path, monkeypatch, capsys, command):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments, _ = write_inputs(tmp_path)[command]
    assert post.main(arguments) == 0
    assert capsys.readouterr().err == ""


def garbled_cases():
    files = {"linearity": ["linearity.txt"], "ladder": ["ladder.txt"], "function": ["function.txt"], "settling": ["settling.txt"],
             "startup": ["startup.txt", "startup_final.txt"], "stability": ["loop_ref_t0_c0_v.txt", "loop_ref_t0_c0_i.txt", "state.txt"],
             "state": ["state.txt"]}
    for command in COMMANDS:
        for name in files[command]:
            for how in ("word", "nan", "short", "empty", "missing"):
                yield pytest.param(command, name, how, id=f"{command}-{name}-{how}")


@pytest.mark.parametrize("command, name, how", list(garbled_cases()))
def test_garbled_inputs_fail(tmp_path, monkeypatch, capsys, command, name, how):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments, _ = write_inputs(tmp_path)[command]
    garble(tmp_path / name, how)
    assert post.main(arguments) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_post_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ladder"]) == 1


def test_staircase_refuses_a_reading_before_the_waveform():
    rows = [row for row in drifting(range(64), 0.5e-6, ideal) if row[0] > 0.4895e-6]
    with pytest.raises(measure.MeasureError, match="no samples around"):
        post.staircase(rows, sequence.TRIM)


def test_staircase_refuses_times_that_fall():
    rows = drifting(range(64), 0.5e-6, ideal)
    rows[10], rows[11] = rows[11], rows[10]
    with pytest.raises(measure.MeasureError, match="do not rise"):
        post.staircase(rows, sequence.TRIM)


def write_levels(folder, out, vref):
    """OUT and VREF against time, every nanosecond to 6.5 us, in the settling bench's columns."""
    lines = []
    for step in range(6501):
        time = step * 1e-9
        lines.append(f"{time:.9e} {out(time):.12e} {time:.9e} {vref(time):.12e}")
    (folder / "settling.txt").write_text("\n".join(lines) + "\n")


def steps(time):
    return 1.195 if 2e-6 <= time < 3.5e-6 or time >= 5e-6 else 0.0


def test_settling_bands_are_half_and_quarter_lsb(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def tail(time, start, band):
        since = time - start
        return 0.0 if since < 0 else (band + 0.0015) * LSB if since < 150e-9 else (band - 0.0015) * LSB if since < 300e-9 else 0.0

    write_levels(tmp_path, lambda time: steps(time) + (tail(time, 2e-6, 0.5) if time < 3.5e-6 else 0.0),
                 lambda time: 0.6 + tail(time, 5e-6, 0.25))
    assert post.main(["settling", "--edges", "2e-6,3.5e-6,5e-6", "--stop", "6.5e-6", "--codes", "0,255,0,255"]) == 0
    printed = settling_printed(capsys)
    assert printed["rise_ns"] == pytest.approx(149.5, abs=0.6)
    assert printed["fall_ns"] == pytest.approx(0, abs=1e-6)
    assert printed["vref_recovery_ns"] == pytest.approx(149.5, abs=0.6)


def test_settling_final_level_is_the_last_20_ns(tmp_path, monkeypatch, capsys):
    # a 1 mV blip 25 to 35 ns before the stop would shift a longer final window
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def vref(time):
        dip = 0.07 * math.exp(-(time - 5e-6) / 10e-9) if time >= 5e-6 else 0.0
        return 0.6 - dip + (0.001 if 6.465e-6 <= time < 6.475e-6 else 0.0)

    write_levels(tmp_path, steps, vref)
    assert post.main(["settling", "--edges", "2e-6,3.5e-6,5e-6", "--stop", "6.5e-6", "--codes", "0,255,0,255"]) == 0
    printed = settling_printed(capsys)
    assert printed["vref_excursion_mv"] == pytest.approx(70, abs=0.05)
    assert printed["vref_recovery_ns"] == pytest.approx(10 * math.log(0.07 / (LSB / 4)), abs=0.5)


def write_startup_levels(folder, final, ramp, release):
    """Code 128 reached ramp after the supply ramp and release after PD is let go at 70 us."""
    (folder / "startup_final.txt").write_text(f" 0.0 {final}\n")
    lines = []
    for step in range(1201):
        time = step * 0.1e-6
        if time < 60e-6:
            value = 0.0 if time < ramp else final + 0.5015 * LSB if time < ramp + 1e-6 else final + 0.4985 * LSB
        else:
            value = 0.0 if time < 70e-6 + release else final
        lines.append(f" {time:.9e} {value:.9f}")
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("ramp, release", [(3e-6, 5e-6), (8e-6, 2e-6)])
def test_startup_takes_the_later_event_and_a_half_lsb_band(tmp_path, monkeypatch, capsys, ramp, release):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_startup_levels(tmp_path, 0.6, ramp, release)
    assert post.main(["startup", "--down", "60e-6", "--release", "70e-6"]) == 0
    printed = printed_figures(capsys)
    assert printed["ramp_us"] == pytest.approx(1e6 * ramp + 0.95, abs=0.06)
    assert printed["release_us"] == pytest.approx(1e6 * release, abs=0.01)
    assert printed["time_us"] == pytest.approx(max(printed["ramp_us"], printed["release_us"]))


def test_stability_lists_the_bench_loops():
    assert len(post.STABILITY_LOOPS) == 20
    assert {"outg1_c8", "outg1_c255"} <= set(post.STABILITY_LOOPS)
    assert "ref_t31_c85" in post.STABILITY_LOOPS and "out_t63_c8" in post.STABILITY_LOOPS
    assert "ref_t0_c8" not in post.STABILITY_LOOPS and "out_t0_c0" not in post.STABILITY_LOOPS


@pytest.mark.parametrize("change", ["missing", "unlisted"])
def test_stability_fails_on_a_missing_or_unlisted_loop(tmp_path, monkeypatch, capsys, change):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in post.STABILITY_LOOPS:
        write_loop(tmp_path, name, 1e4, 100, 2e6)
    if change == "missing":
        (tmp_path / "loop_out_t63_c255_v.txt").unlink()
    else:
        write_loop(tmp_path, "out_t0_c0", 1e4, 100, 2e6)
    assert post.main(["stability"]) == 1
    assert ("no loop gain for out_t63_c255" if change == "missing" else "not listed: out_t0_c0") in capsys.readouterr().err


def test_stability_needs_both_injections_at_the_same_points(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loop(tmp_path, "ref_t0_c0", 1e4, 100, 2e6)
    current = tmp_path / "loop_ref_t0_c0_i.txt"
    current.write_text("\n".join(current.read_text().splitlines()[:-1]) + "\n")
    assert post.main(["stability", "--loops", "ref_t0_c0"]) == 1
    assert "different frequency points" in capsys.readouterr().err


# settling must see OUT reach each code's level in the right direction

SETTLING = ["settling", "--edges", "2e-6,3.5e-6,5e-6", "--stop", "6.5e-6", "--codes", "0,255,0,255"]


def ripple(time):
    return 10e-6 * math.sin(2 * math.pi * time / 7e-9)


@pytest.mark.parametrize("out", [ripple, lambda time: 1.195 - steps(time) + ripple(time), lambda time: 0.5 * steps(time)],
                         ids=["stuck", "inverted", "half"])
def test_settling_fails_an_output_that_misses_its_codes(tmp_path, monkeypatch, capsys, out):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path, out, lambda time: 0.6)
    assert post.main(SETTLING) == 1
    assert "error: OUT" in capsys.readouterr().err


def test_settling_fails_a_step_the_wrong_way(tmp_path, monkeypatch, capsys):
    # codes 0, 8, 0, 8: the second edge rises by 20 mV where the code falls
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path, lambda time: 0.0 if time < 2e-6 else 0.0375 if time < 3.5e-6 else 0.0575, lambda time: 0.6)
    assert post.main(["settling", "--edges", "2e-6,3.5e-6", "--stop", "6.5e-6", "--codes", "0,8,0"]) == 1
    assert "moves from" in capsys.readouterr().err


@pytest.mark.parametrize("codes", ["0,255,0", "0,255,0,255,0", "0,255,255,255", "0,255,0,256", "0,x,0,255", ""])
def test_settling_needs_a_code_for_every_edge(tmp_path, monkeypatch, codes):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path, steps, lambda time: 0.6)
    assert post.main(SETTLING[:-1] + [codes]) == 1


def test_settling_final_level_ignores_a_shift_40_ns_before_the_next_edge(tmp_path, monkeypatch, capsys):
    # VREF sits 5 mV low from 180 to 40 ns before the stop: a 20 ns final level ignores it, a 200 ns one would not
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path, steps, lambda time: 0.6 - (0.005 if 6.32e-6 <= time < 6.46e-6 else 0.0))
    assert post.main(SETTLING) == 0
    printed = settling_printed(capsys)
    assert printed["vref_excursion_mv"] == pytest.approx(5.0, abs=0.01)
    assert printed["vref_recovery_ns"] == pytest.approx(1460, abs=1.5)


def test_settling_vref_excursion_is_taken_from_the_settled_level(tmp_path, monkeypatch, capsys):
    # VREF settles 5 mV below its level before the last edge, after a 30 mV dip from the new level
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def vref(time):
        return 0.6 if time < 5e-6 else 0.595 - 0.03 * math.exp(-(time - 5e-6) / 10e-9)

    write_levels(tmp_path, steps, vref)
    assert post.main(SETTLING) == 0
    assert settling_printed(capsys)["vref_excursion_mv"] == pytest.approx(30, abs=0.05)


# glitch figures on the carries of the function run


def carry_rows(bumps, dips):
    """The function sequence's levels with a bump on OUT after chosen carries, and a dip on VREF after others."""
    rows = []
    for previous, code, start, end in [(None, sequence.FUNCTION.codes[0], 0.0, 1e-6)] + \
            [(a, b, s, e) for (a, _, _), (b, s, d) in zip(sequence.FUNCTION.schedule(), sequence.FUNCTION.schedule()[1:]) for e in [s + d]]:
        for step in range(0, 1000, 2):
            since = step * 1e-9
            time = start + since
            out = ranged(code) + (bumps.get((previous, code), 0.0) if 20e-9 <= since < 30e-9 else 0.0)
            ref = 0.6 - (dips.get((previous, code), 0.0) if 10e-9 <= since < 40e-9 else 0.0)
            rows.append((time, out, ref))
    return rows


def write_carries(folder, bumps, dips):
    rows = carry_rows(bumps, dips)
    (folder / "function.txt").write_text("\n".join(f"{t:.12e} {out:.12e} {t:.12e} {ref:.12e}" for t, out, ref in rows) + "\n")


@pytest.mark.parametrize("first, later", [(0.02, 0.005), (0.005, 0.02)])
def test_glitch_takes_the_worst_carry_in_either_order(tmp_path, monkeypatch, capsys, first, later):
    # a bump of 20 mV for 10 ns above the higher level is 4.27 LSB and 200 mV ns
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_carries(tmp_path, {(127, 128): first, (63, 64): later}, {(128, 127): 0.045, (191, 192): 0.012})
    assert post.main(["function"]) == 0
    printed = printed_figures(capsys)
    assert printed["glitch_peak_lsb"] == pytest.approx(0.02 / LSB, rel=1e-3)
    assert printed["glitch_impulse_mvns"] == pytest.approx(200, rel=0.03)
    assert printed["glitch_vref_mv"] == pytest.approx(45, rel=1e-3)
    assert printed["glitch_127_128_peak_lsb"] == pytest.approx(first / LSB, rel=1e-3)
    assert printed["glitch_63_64_peak_lsb"] == pytest.approx(later / LSB, rel=1e-3)
    assert printed["glitch_128_127_vref_mv"] == pytest.approx(45, rel=1e-3)
    assert printed["glitch_64_63_peak_lsb"] == pytest.approx(0, abs=1e-9)


def test_glitch_ignores_a_bump_that_stays_between_the_levels(tmp_path, monkeypatch, capsys):
    # on 191 to 192 a 3 mV bump stays inside the 4.7 mV band between the two levels
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_carries(tmp_path, {(191, 192): -0.003}, {})
    assert post.main(["function"]) == 0
    assert printed_figures(capsys)["glitch_191_192_peak_lsb"] == pytest.approx(0, abs=1e-9)


def test_glitch_below_the_lower_level_counts(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_carries(tmp_path, {(192, 191): -0.05}, {})
    assert post.main(["function"]) == 0
    printed = printed_figures(capsys)
    assert printed["glitch_192_191_peak_lsb"] == pytest.approx(0.05 / LSB, rel=1e-3)
    assert printed["glitch_peak_lsb"] == pytest.approx(0.05 / LSB, rel=1e-3)


def test_glitch_needs_every_carry_both_ways():
    short = sequence.Sequence(codes=(0, 127, 128, 63, 64), dwell_s=1e-6, edge_s=1e-9, read_s=20e-9, step_s=10e-9)
    rows = [[index * 1e-9, 0.0, index * 1e-9, 0.6] for index in range(5000)]
    with pytest.raises(measure.MeasureError, match="carries"):
        post.glitches(rows, short, sequence.CARRIES)


# steps out of code 0 in the linearity run


def low_step_rows(tau, settled_level=ideal):
    """The linearity lead with each step out of code 0 settling exponentially with tau, then the staircase."""
    rows = []
    for code, start, dwell in sequence.LINEARITY.schedule():
        previous = rows[-1][1] if rows else 0.0
        for step in range(0, int(round(dwell / 2e-9))):
            since = step * 2e-9
            if start < sequence.LINEARITY.lead_s and code:
                value = settled_level(code) + (previous - settled_level(code)) * math.exp(-since / tau[code])
            else:
                value = settled_level(code)
            rows.append([start + since, value])
    return rows


def test_low_steps_time_each_step_to_half_an_lsb(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tau = {1: 40e-9, 2: 60e-9, 4: 30e-9, 8: 20e-9}
    write_staircase(tmp_path / "linearity.txt", low_step_rows(tau))
    assert post.main(["linearity"]) == 0
    printed = printed_figures(capsys)
    for code, constant in tau.items():
        # from the code's level to half an LSB takes tau ln(2 code)
        assert printed[f"low_step_{code}_ns"] == pytest.approx(1e9 * constant * math.log(2 * code), abs=2.5)
    assert printed["low_step_worst_ns"] == pytest.approx(1e9 * 60e-9 * math.log(4), abs=2.5)


def test_a_low_step_that_never_settles_reads_its_whole_dwell(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_staircase(tmp_path / "linearity.txt", low_step_rows({1: 2e-6, 2: 20e-9, 4: 20e-9, 8: 20e-9}))
    assert post.main(["linearity"]) == 0
    printed = printed_figures(capsys)
    assert printed["low_step_1_ns"] == pytest.approx(1000, abs=1e-6)
    assert printed["low_step_worst_ns"] == pytest.approx(1000, abs=1e-6)


# operating points recorded by the AC and DC benches


def test_state_reports_a_working_operating_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_state(tmp_path, [state_row(128, vref=0.601, out=0.6042), state_row(255, vref=0.598, out=1.19)])
    assert post.main(["state"]) == 0
    printed = printed_figures(capsys)
    assert printed["state_points"] == 2
    assert printed["state_gate_mv"] == pytest.approx(0, abs=1e-6)
    assert printed["state_vref_low_v"] == pytest.approx(0.598)
    assert printed["state_vref_high_v"] == pytest.approx(0.601)
    assert printed["state_out_mv"] == pytest.approx(1e3 * abs(0.6042 - 2 * 0.601 * 128 / 256), abs=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_state_fails_a_latch_at_mid_supply_in_either_row(tmp_path, monkeypatch, capsys, first):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stuck = [1.8, 0.0] * 4 + [0.9, 0.0] + [1.8, 0.0] * 3 + [0.0, 1.8]
    rows = [state_row(128, gates=stuck), state_row(255)]
    write_state(tmp_path, rows if first else rows[::-1])
    assert post.main(["state"]) == 1
    assert "900 mV from its rail" in capsys.readouterr().err


@pytest.mark.parametrize("vref, out", [(0.0, 0.0), (0.25, 0.125), (0.95, 0.95), (0.6, 0.0), (0.6, 0.7)],
                         ids=["dead reference", "reference low", "reference high", "output low", "output high"])
def test_state_fails_a_dead_reference_or_a_wrong_output(tmp_path, monkeypatch, vref, out):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_state(tmp_path, [state_row(128, vref=vref, out=out)])
    assert post.main(["state"]) == 1


def test_state_accepts_a_reference_off_its_trim_as_working(tmp_path, monkeypatch):
    # trim code 63 with a reference 9% high reads 0.755 V, a working state whose drift must still be judged
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_state(tmp_path, [state_row(255, vref=0.755)])
    assert post.main(["state"]) == 0


def test_state_judges_gates_against_the_corner_supply(tmp_path, monkeypatch):
    # at 1.62 V a gate at 1.8 V would sit 180 mV off the rail
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    write_state(tmp_path, [state_row(128)])
    assert post.main(["state"]) == 1
    write_state(tmp_path, [state_row(128, supply=1.62)])
    assert post.main(["state"]) == 0


def test_state_needs_the_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD")
    write_state(tmp_path, [state_row(128)])
    assert post.main(["state"]) == 1


def test_stability_judges_the_recorded_states(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_state(tmp_path, [state_row(85, vref=0.0, out=0.0)])
    for name in post.STABILITY_LOOPS:
        write_loop(tmp_path, name, 1e4, 100, 2e6)
    assert post.main(["stability"]) == 1


def test_state_judges_a_point_in_the_low_range_against_its_own_gain(tmp_path, monkeypatch, capsys):
    # code 128 + 256 is code 128 in the 0.6 V range, where OUT is VREF code / 256
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_state(tmp_path, [state_row(128 + 256, vref=0.6, out=0.302)])
    assert post.main(["state"]) == 0
    assert printed_figures(capsys)["state_out_mv"] == pytest.approx(2.0, abs=1e-6)


def test_state_fails_a_low_range_point_at_the_high_range_level(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_state(tmp_path, [state_row(128 + 256, vref=0.6, out=0.6)])
    assert post.main(["state"]) == 1
    assert "not the working one" in capsys.readouterr().err


def test_glitch_of_the_low_range_is_in_its_own_lsb(tmp_path, monkeypatch, capsys):
    # a 20 mV bump on 127 to 128 in the 0.6 V range is 8.53 of its 2.34 mV LSB, and none in the 1.2 V range
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_carries(tmp_path, {(256 + 127, 256 + 128): 0.02}, {(256 + 64, 256 + 63): 0.03})
    assert post.main(["function"]) == 0
    printed = printed_figures(capsys)
    assert printed["glitch_g1_127_128_peak_lsb"] == pytest.approx(0.02 / (LSB / 2), rel=1e-3)
    assert printed["glitch_g1_peak_lsb"] == pytest.approx(0.02 / (LSB / 2), rel=1e-3)
    assert printed["glitch_g1_impulse_mvns"] == pytest.approx(200, rel=0.03)
    assert printed["glitch_g1_vref_mv"] == pytest.approx(30, rel=1e-3)
    assert printed["glitch_peak_lsb"] == pytest.approx(0, abs=1e-9)
    assert printed["glitch_vref_mv"] == pytest.approx(0, abs=1e-9)


# settling in the 0.6 V range after the 1.2 V range's edges

def write_both_ranges(folder, rise_tau_g1):
    """Steps 0, 255, 0 in each range, 2 us apart, the 0.6 V range's rise settling exponentially."""
    lines = []
    for step in range(12001):
        time = step * 1e-9
        if time < 6e-6:
            out = 1.195 if 2e-6 <= time < 4e-6 else 0.0
        elif time < 8e-6 or time >= 10e-6:
            out = 0.0
        else:
            out = 0.5977 * (1 - math.exp(-(time - 8e-6) / rise_tau_g1))
        lines.append(f"{time:.9e} {out:.12e} {time:.9e} 0.6")
    (folder / "settling.txt").write_text("\n".join(lines) + "\n")


BOTH = ["settling", "--edges", "2e-6,4e-6", "--stop", "6e-6", "--codes", "0,255,0",
        "--g1-edges", "8e-6,10e-6", "--g1-stop", "12e-6", "--g1-codes", "0,255,0"]


def test_settling_of_the_low_range_is_judged_in_its_own_lsb(tmp_path, monkeypatch, capsys):
    # to half of the 2.34 mV LSB from 0.598 V takes tau ln(0.598 V / 1.17 mV) = 6.24 tau
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_both_ranges(tmp_path, 40e-9)
    assert post.main(BOTH) == 0
    printed = settling_printed(capsys)
    assert printed["rise_g1_ns"] == pytest.approx(40 * math.log(0.5977 / (LSB / 4)), abs=1.5)
    assert printed["rise_ns"] == pytest.approx(0, abs=1e-6)
    assert printed["fall_g1_ns"] == pytest.approx(0, abs=1e-6)


def test_settling_fails_a_low_range_stuck_at_the_high_range_level(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_both_ranges(tmp_path, 40e-9)
    lines = []
    for line in (tmp_path / "settling.txt").read_text().splitlines():
        time, out, _, ref = (float(value) for value in line.split())
        lines.append(f"{time:.9e} {2 * out if time >= 6e-6 else out:.12e} {time:.9e} {ref}")
    (tmp_path / "settling.txt").write_text("\n".join(lines) + "\n")
    assert post.main(BOTH) == 1
    assert "not within 60 mV of code 255 at 0.5977 V" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [(["--g1-stop", "12e-6"], "need their stop and codes"),
                                             (["--g1-edges", "5e-6,10e-6", "--g1-stop", "12e-6", "--g1-codes", "0,255,0"],
                                              "must follow the stop")])
def test_settling_low_range_arguments_must_be_whole(tmp_path, monkeypatch, capsys, change, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_both_ranges(tmp_path, 40e-9)
    arguments = ["settling", "--edges", "2e-6,4e-6", "--stop", "6e-6", "--codes", "0,255,0"]
    if change[0] == "--g1-stop":
        arguments += ["--g1-edges", "8e-6,10e-6", *change]
    else:
        arguments += change
    assert post.main(arguments) == 1
    assert message in capsys.readouterr().err
