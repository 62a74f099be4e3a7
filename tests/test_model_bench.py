import pytest

from toprung import measure, model_bench
from toprung.model_bench import BenchError, Drift


def second_order(frequency, pole, q, gain):
    ratio = frequency / pole
    return gain / complex(1 - ratio * ratio, ratio / q)


def ac_rows(pole=10e6, q=0.65, gain=3.0, lad=0.7 + 0.1j):
    frequencies = [1e4 * 10 ** (index / 20) for index in range(101)]
    rows = []
    for frequency in frequencies:
        out = second_order(frequency, pole, q, gain) * lad
        rows.append([frequency, out.real, out.imag, frequency, lad.real, lad.imag])
    return rows


# readings


def test_readings_take_each_name_once():
    text = "running\nladder_code0 = 2.5e-09\n ladder_bit0 = 1.5628e-03 \nother_line = 4\n"
    assert model_bench.readings(text, "ladder", ["code0", "bit0"]) == {"code0": 2.5e-9, "bit0": 1.5628e-3}


def test_readings_take_ngspice_print_lines():
    text = "chain_base_vref = 6.0029530000e-01\n"
    assert model_bench.readings(text, "chain", ["base_vref"]) == {"base_vref": pytest.approx(0.600295300)}


@pytest.mark.parametrize("text, message", [
    ("ladder_code0 = 1e-9\n", "no reading of ladder_bit0"),
    ("ladder_code0 = 1e-9\nladder_bit0 = 1.56e-3x\n", "not a number"),
    ("ladder_code0 = 1e-9\nladder_bit0 = nan\n", "reads nan"),
    ("ladder_code0 = 1e-9\nladder_bit0 = inf\n", "reads inf"),
    ("ladder_code0 = 1e-9\nladder_bit0 = 1e-3\nladder_bit0 = 1e-3\n", "printed twice"),
    ("ladder_code0 = 1e-9\nladder_bit0 = 1e-3\nladder_bit9 = 1e-3\n", "unexpected reading ladder_bit9"),
    ("ladder_code0 = 1e-9\nladder_bit0 =\n", "no reading of ladder_bit0"),
    ("", "no reading of ladder_code0, ladder_bit0"),
])
def test_readings_refuse_a_garbled_or_missing_reading(text, message):
    with pytest.raises(BenchError, match=message):
        model_bench.readings(text, "ladder", ["code0", "bit0"])


def test_trim_code_is_read_once():
    assert model_bench.trim_code("Doing analysis\ntrim_code = 36\nmodel_out = 1.19\n") == 36


@pytest.mark.parametrize("text", ["model_out = 1.19\n", "trim_code = 36\ntrim_code = 37\n", "trim_code = 3.6\n",
                                  "trim_code = 64\n", "trim_code = $trim_code\n"])
def test_trim_code_refuses_a_missing_or_garbled_code(text):
    with pytest.raises(BenchError):
        model_bench.trim_code(text)


# ladder and reference


def test_ladder_weights_of_an_ideal_loaded_ladder():
    # the out_gain input divider loads the ladder's 10 kOhm output by 20 kOhm, so each weight is 2/3 of 2^bit / 256
    vref, offset = 0.6, 3e-6
    values = {"code0": offset, **{f"bit{bit}": offset + vref * 2 / 3 * 2 ** bit / 256 for bit in range(8)},
              "code255": offset + vref * 2 / 3 * 255 / 256 - 20e-6}
    weights, found_offset, residual = model_bench.fit_ladder(values, vref)
    assert weights == pytest.approx([2 / 3 * 2 ** bit / 256 for bit in range(8)], rel=1e-12)
    assert found_offset == offset
    assert residual == pytest.approx(-20e-6, abs=1e-12)


def test_ladder_weights_refuse_swapped_bits():
    values = {"code0": 0.0, **{f"bit{bit}": 0.6 * 2 ** bit / 384 for bit in range(8)}, "code255": 0.4}
    values["bit6"], values["bit7"] = values["bit7"], values["bit6"]
    with pytest.raises(BenchError, match="do not rise"):
        model_bench.fit_ladder(values, 0.6)


def test_gain_law_recovers_the_string():
    vcore, taps, units = 0.2236, 242.0, 553
    low, high = (model_bench.gain_law(vcore, taps, units, code) for code in (0, 63))
    assert model_bench.fit_gain_law(low, high, 63, units) == pytest.approx((vcore, taps), rel=1e-12)
    assert model_bench.gain_law(vcore, taps, units, 36) == pytest.approx(vcore * 553 / 206)


def test_gain_law_refuses_a_falling_vref():
    with pytest.raises(BenchError, match="does not rise"):
        model_bench.fit_gain_law(0.69, 0.51, 63, 553)


# drift


def test_quadratic_through_two_points():
    assert model_bench.quadratic(-67, -67 * 2e-5 + 67 ** 2 * 5e-7, 98, 98 * 2e-5 + 98 ** 2 * 5e-7) == pytest.approx((2e-5, 5e-7))


def test_drift_recovers_every_coefficient_in_both_forms():
    law = Drift(-2.5e-5, 5.3e-7, 4.5e-3, -3e-3, -1.5e-5)
    places = [(-67, 0), (98, 0), (0, -0.18), (0, 0.18), (-67, -0.18)]
    relative = model_bench.fit_drift(0.6, {place: 0.6 * (1 + law.at(*place)) for place in places}, relative=True)
    additive = model_bench.fit_drift(16e-6, {place: 16e-6 + law.at(*place) for place in places}, relative=False)
    for found in (relative, additive):
        assert [found.temperature_linear, found.temperature_quadratic, found.supply_linear, found.supply_quadratic,
                found.cross] == pytest.approx([-2.5e-5, 5.3e-7, 4.5e-3, -3e-3, -1.5e-5], rel=1e-6)


def test_drift_without_a_corner_off_both_axes_has_no_cross_term():
    law = Drift(1e-5, 2e-7, 3e-3, 1e-3)
    places = [(-67, 0), (98, 0), (0, -0.18), (0, 0.18)]
    found = model_bench.fit_drift(0.6, {place: 0.6 * (1 + law.at(*place)) for place in places}, relative=True)
    assert found.cross == 0
    assert found.temperature_linear == pytest.approx(1e-5, rel=1e-6)


def test_drift_needs_both_axes():
    with pytest.raises(BenchError, match="two temperatures, two supplies"):
        model_bench.fit_drift(0.6, {(-67, 0): 0.61, (98, 0): 0.62, (0, 0.18): 0.6}, relative=True)


# buffer


def test_output_resistance_and_open_circuit_voltage():
    source, resistance = 1.2, 0.3
    out = source / (1 + resistance / model_bench.LOAD_OHM)
    loaded = (source - resistance * 100e-6) / (1 + resistance / model_bench.LOAD_OHM)
    assert model_bench.output_resistance(out, loaded, 100e-6) == pytest.approx(resistance, rel=1e-6)
    assert model_bench.open_circuit(out, 0.0, resistance) == pytest.approx(source, rel=1e-12)
    assert model_bench.open_circuit(loaded, 100e-6, resistance) == pytest.approx(source, rel=1e-12)


def test_output_resistance_refuses_an_output_that_rises_under_load():
    with pytest.raises(BenchError, match="output resistance"):
        model_bench.output_resistance(1.2, 1.2001, 100e-6)


def test_powerdown_resistance_against_the_rated_load():
    resistance = 190.0
    out = 100e-6 * resistance * model_bench.LOAD_OHM / (resistance + model_bench.LOAD_OHM)
    assert model_bench.powerdown_resistance(out, 100e-6) == pytest.approx(resistance, rel=1e-9)
    with pytest.raises(BenchError, match="power-down"):
        model_bench.powerdown_resistance(-0.01, 100e-6)


@pytest.mark.parametrize("pole, q", [(10e6, 0.65), (5e6, 0.65), (10e6, 1.3), (2e6, 0.4)])
def test_two_poles_recovers_a_second_order_response(pole, q):
    frequency, found_q, gain = model_bench.two_poles(ac_rows(pole, q))
    assert frequency == pytest.approx(pole, rel=2e-3)
    assert found_q == pytest.approx(q, rel=2e-3)
    assert gain == pytest.approx(3.0, rel=1e-3)


def test_two_poles_refuses_a_single_pole():
    rows = []
    for index in range(60):
        frequency = 1e4 * 10 ** (index / 10)
        out = 3.0 / complex(1, frequency / 1e6)
        rows.append([frequency, out.real, out.imag, frequency, 1.0, 0.0])
    with pytest.raises(measure.MeasureError, match="never reaches -90"):
        model_bench.two_poles(rows)


def test_two_poles_refuses_an_inverted_response():
    rows = [[row[0], -row[1], -row[2], *row[3:]] for row in ac_rows()]
    with pytest.raises(measure.MeasureError, match="not near DC"):
        model_bench.two_poles(rows)


def test_two_poles_refuses_a_garbled_table(tmp_path):
    table = tmp_path / "bandwidth.txt"
    table.write_text(" 1e4 3.0 0.0 1e4 1.0 0.0\n 2e4 2.9 -0.1 2e4 1.0\n")
    with pytest.raises(measure.MeasureError, match="expected 6 numbers"):
        model_bench.two_poles(measure.read_table(table, 6))
    with pytest.raises(measure.MeasureError, match="frequency columns differ"):
        model_bench.two_poles([[1e4, 3, 0, 1e4, 1, 0], [2e4, 3, 0, 3e4, 1, 0], [4e4, 3, 0, 4e4, 1, 0]])


def test_agreement_has_the_model_over_the_transistors():
    assert model_bench.agreement_pct(1.2012, 1.2) == pytest.approx(0.1)
    assert model_bench.agreement_pct(1.2, 1.2012) == pytest.approx(-0.0999001)
    with pytest.raises(BenchError, match="code 255"):
        model_bench.agreement_pct(1.2, 0.0)


# the whole fit, from the readings that a known model gives


def test_conditions_add_a_corner_only_off_the_trim_point_and_axes():
    names = [point.name for point in model_bench.chain_conditions(27.0, 1.8)[0]]
    assert names == ["base", "trim0", "trim63", "offset0", "offset31", "range", "cold", "hot", "low", "high", "corner_low", "powerdown"]
    assert model_bench.chain_conditions(27.0, 1.8)[1] == "base"
    assert model_bench.chain_conditions(125.0, 1.8)[1] == "hot"
    conditions, name = model_bench.chain_conditions(-40.0, 1.62)
    assert name == "corner"
    assert [(point.temp, point.supply) for point in conditions if point.name in ("corner", "corner_low", "powerdown")] == \
        [(-40.0, 1.62)] * 3


def test_fit_recovers_the_parameters_of_a_known_part():
    units, steps = 553, 63
    vcore, taps = 0.2148, 242.01
    weights = [2 / 3 * 2 ** bit / 256 * (1 + 1e-4 * bit) for bit in range(8)]
    vref_law = Drift(-1.7e-5, 6.2e-7, 4.8e-3, -3.6e-3, -1.5e-5)
    offset_law = Drift(-1.6e-6, 2e-9, -1.1e-3, 1.2e-3, 3e-6)
    gain, offset, resistance, powerdown, pole, q = 3.0001, 36e-6, 0.3, 190.0, 11e6, 0.65
    offset_step, range_ratio = 1.83e-3, 0.4998
    corner = (-40.0, 1.62)

    ladder = {"code0": 1e-9, **{f"bit{bit}": 1e-9 + 0.6 * weight for bit, weight in enumerate(weights)},
              "code255": 1e-9 + 0.6 * sum(weights), "current255": -40e-6}
    chain = {}
    for point in model_bench.chain_conditions(*corner)[0]:
        dt, dv = point.temp - 27, point.supply - 1.8
        lad = 0.0125 if point.low_level else 0.3984
        if point.powerdown:
            out = 100e-6 * powerdown * 1e4 / (powerdown + 1e4)
        else:
            source = gain * lad * (range_ratio if point.low_range else 1.0) + offset + offset_law.at(dt, dv)
            source += offset_step * (point.offset_code - 16)
            out = (source - resistance * point.extra_a) / (1 + resistance / 1e4)
        vref = model_bench.gain_law(vcore, taps, units, point.trim_code) * (1 + vref_law.at(dt, dv))
        chain.update({f"{point.name}_vref": vref, f"{point.name}_out": out, f"{point.name}_lad": lad})

    parameters, residual, law_error = model_bench.fit(ladder, chain, (pole, q, 3.0), "corner", *corner, units, steps)
    expected = {**{f"weight{bit}": weight for bit, weight in enumerate(weights)}, "ladder_offset": 1e-9,
                "vcore": vcore, "tap_units": taps, "gain": gain, "offset": offset, "output_resistance": resistance,
                "powerdown_resistance": powerdown, "pole_frequency": pole, "pole_q": q,
                "vref_temperature_linear": -1.7e-5, "vref_temperature_quadratic": 6.2e-7, "vref_supply_linear": 4.8e-3,
                "vref_supply_quadratic": -3.6e-3, "vref_cross": -1.5e-5,
                "offset_temperature_linear": -1.6e-6, "offset_temperature_quadratic": 2e-9, "offset_supply_linear": -1.1e-3,
                "offset_supply_quadratic": 1.2e-3, "offset_cross": 3e-6, "offset_step": offset_step, "range_ratio": range_ratio}
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6, abs=1e-15), name
    assert residual == pytest.approx(0, abs=1e-12)
    assert law_error == pytest.approx(0, abs=1e-9)


def test_the_model_is_read_at_the_transistors_trim_code(monkeypatch, tmp_path, capsys):
    # a model that reads 2% high at every trim code, while its own search would trim the error away
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(model_bench, "string_units", lambda: (553, 63))
    monkeypatch.setattr(model_bench, "ladder_run", lambda folder, supply: {"code255": 0.598, f"bit{model_bench.LOW_BIT}": 0.0187})
    monkeypatch.setattr(model_bench, "chain_run", lambda *arguments: ({"base_vref": 0.6}, (11e6, 0.6, 3.0)))
    monkeypatch.setattr(model_bench, "fit", lambda *arguments: ({"vcore": 0.2148}, 0.0, 0.0))
    monkeypatch.setattr(model_bench.trim_bench, "write_top_level", lambda folder: None)
    monkeypatch.setattr(model_bench, "model_device", lambda parameters: ["NDUT model"])
    transistors = {code: 1.0 * 1.005 ** code for code in range(64)}
    read = []

    def trimmed_run(folder, name, device, more=(), names=("out",)):
        if name == "transistors":
            return (36, 20), {"out": transistors[36], "out_g1": 0.5 * transistors[36]}
        return (32, 17), {"out": 1.02 * transistors[32]}

    def read_at_code(folder, name, device, codes, supply):
        read.append((name, codes, supply))
        return {"out": 1.02 * transistors[codes[0]], "out_g1": 0.5 * 1.01 * transistors[codes[0]]}

    monkeypatch.setattr(model_bench, "trimmed_run", trimmed_run)
    monkeypatch.setattr(model_bench, "read_at_code", read_at_code)
    assert model_bench.main() == 0
    printed = {line.split(" = ")[0]: line.split(" = ")[1] for line in capsys.readouterr().out.splitlines() if " = " in line}
    assert read == [("model", (36, 20), 1.8)]
    assert float(printed["fs_agreement_pct"]) == pytest.approx(2.0, rel=1e-6)
    assert float(printed["fs_agreement_g1_pct"]) == pytest.approx(1.0, rel=1e-6)
    assert printed["trim_code_transistors"] == "36" and printed["trim_code_model"] == "32"
    assert printed["offset_code_transistors"] == "20" and printed["offset_code_model"] == "17"


def test_trim_codes_read_the_gain_and_offset_codes():
    assert model_bench.trim_codes("trim_code = 36\noffset_code = 19\n") == (36, 19)


@pytest.mark.parametrize("text", ["trim_code = 36\n", "trim_code = 36\noffset_code = 32\n", "trim_code = 36\noffset_code = 1.5\n",
                                  "trim_code = 36\noffset_code = 4\noffset_code = 5\n"])
def test_trim_codes_refuse_a_missing_or_garbled_offset_code(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_codes(text)
