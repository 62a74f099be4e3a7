"""Records through the model: one mismatch draw, or the trimmed full scale over temperature."""

import math
import sys
from pathlib import Path

from . import linearity, measure, model_bench, trim
from .model_bench import includes, model_device, show
from .trim_bench import ROOT, BenchError, environment, simulate

TITLE = "toprung records"
TRIM_SUPPLY_V = 1.8
TRIM_TEMP_C = 27.0
FIRST_TEMP_C = -40
LAST_TEMP_C = 125
TEMP_STEP_C = 5


def temperatures():
    return list(range(FIRST_TEMP_C, LAST_TEMP_C + 1, TEMP_STEP_C))


def fitted(folder, corner_temp, corner_supply):
    """The model's parameters from this draw's block runs, as the model bench fits them."""
    units, steps = model_bench.string_units()
    ladder = model_bench.ladder_run(folder, corner_supply)
    conditions, corner_name = model_bench.chain_conditions(corner_temp, corner_supply)
    high_source = model_bench.STAND_IN_FACTOR * ladder["code255"]
    low_source = model_bench.STAND_IN_FACTOR * ladder[f"bit{model_bench.LOW_BIT}"]
    chain, poles = model_bench.chain_run(folder, conditions, high_source, low_source, corner_temp, corner_supply)
    parameters, _, _ = model_bench.fit(ladder, chain, poles, corner_name, corner_temp, corner_supply, units, steps)
    return parameters, chain["base_vref"]


def device_deck(device):
    benches = ROOT / "benches"
    return [*includes(), *device,
            f".include {benches / 'dut.inc'}",
            f".include {benches / 'code_dc.inc'}",
            "VRAMP vramp 0 0",
            "VPD pds 0 0"]


def trim_levels(code, supply):
    return [f"alter vt{bit} dc = {supply * ((code >> bit) & 1):.6g}" for bit in range(6)]


def offset_levels(code, supply):
    return [f"alter vo{bit} dc = {supply * ((code >> bit) & 1):.6g}" for bit in range(5)]


def code_levels(code, supply):
    return [f"alter vcode dc = {code}"]


def model_offsets(folder, parameters):
    """The offset sweep of the production trim on the model: codes 16 and 255 at every offset code, gain code 32."""
    control = [f"alter vsup dc = {TRIM_SUPPLY_V}", f"option temp = {TRIM_TEMP_C:g}",
               *trim_levels(trim.GAIN_UNTRIMMED_CODE, TRIM_SUPPLY_V)]
    for offset in range(trim.OFFSET_CODES):
        control += offset_levels(offset, TRIM_SUPPLY_V)
        for code in (trim.LOW_CODE, trim.HIGH_CODE):
            control += [f"alter vcode dc = {code}", "op", *show(f"offset_out{offset}_{code}", "v(out)")]
    text = simulate(folder, "model_offsets", "\n".join(device_deck(model_device(parameters))), "\n".join(control), TITLE)
    names = [f"out{offset}_{code}" for offset in range(trim.OFFSET_CODES) for code in (trim.LOW_CODE, trim.HIGH_CODE)]
    found = model_bench.readings(text, "offset", names)
    return {offset: (found[f"out{offset}_{trim.LOW_CODE}"], found[f"out{offset}_{trim.HIGH_CODE}"]) for offset in range(trim.OFFSET_CODES)}


def model_trim(folder, parameters, offset_code):
    """The gain sweep of the production trim on the model: code 255 read at every trim code at 1.8 V and 27 C."""
    control = [f"alter vsup dc = {TRIM_SUPPLY_V}", f"option temp = {TRIM_TEMP_C:g}", "alter vcode dc = 255",
               *offset_levels(offset_code, TRIM_SUPPLY_V)]
    for code in range(trim.CODES):
        control += [*trim_levels(code, TRIM_SUPPLY_V), "op", *show(f"trim_out{code}", "v(out)")]
    text = simulate(folder, "model_trim", "\n".join(device_deck(model_device(parameters))), "\n".join(control), TITLE)
    found = model_bench.readings(text, "trim", [f"out{code}" for code in range(trim.CODES)])
    return {code: found[f"out{code}"] for code in range(trim.CODES)}


def model_judged(folder, parameters, codes, corner_temp, corner_supply):
    """The trimmed model at the corner's supply: every DAC code at 27 C, then code 255 over temperature."""
    code, offset_code = codes
    control = [f"alter vsup dc = {corner_supply:g}", *trim_levels(code, corner_supply), *offset_levels(offset_code, corner_supply),
               f"option temp = {TRIM_TEMP_C:g}", "dc vcode 0 255 1", "wrdata model_codes.txt v(out)",
               "alter vcode dc = 255", f"dc temp {FIRST_TEMP_C} {LAST_TEMP_C} {TEMP_STEP_C}", "wrdata model_temperatures.txt v(out)",
               f"option temp = {corner_temp:g}"]
    simulate(folder, "model_judged", "\n".join(device_deck(model_device(parameters))), "\n".join(control), TITLE)
    codes = column(folder / "model_codes.txt", 256, 0.0, 1.0)
    temps = column(folder / "model_temperatures.txt", len(temperatures()), FIRST_TEMP_C, TEMP_STEP_C)
    return codes, temps


def column(path, count, first, step):
    """The second column of a wrdata table whose first column runs from first in equal steps."""
    rows = measure.read_table(path, 2)
    if len(rows) != count:
        raise BenchError(f"{path.name} holds {len(rows)} rows, not {count}")
    for index, row in enumerate(rows):
        if abs(row[0] - (first + step * index)) > 1e-6 * max(1.0, abs(step)):
            raise BenchError(f"{path.name} row {index} is at {row[0]:g}, not {first + step * index:g}")
    return [row[1] for row in rows]


def drift_pct(reference, volts):
    """The change from the reading at 27 C that is largest in size, signed."""
    if reference <= 0:
        raise BenchError(f"code 255 reads {reference} V at 27 C")
    return max((100.0 * (value / reference - 1.0) for value in volts), key=abs)


def fs_error_pct(v255):
    return 100.0 * (trim.full_scale(v255) / trim.TARGET_FS_V - 1.0)


def draw():
    """One mismatch draw: fit, trim and judge the model."""
    folder = Path(environment("SIGNOFF_DIR"))
    corner_temp = float(environment("SIGNOFF_TEMP"))
    corner_supply = float(environment("SIGNOFF_VDD"))
    parameters, vref = fitted(folder, corner_temp, corner_supply)
    print(f"draw fitted, VREF {vref:.6f} V at trim code {model_bench.NOMINAL_TRIM}", flush=True)

    offsets = model_offsets(folder, parameters)
    try:
        offset = trim.choose_offset(offsets)
        offset, choice = trim.two_point(offsets, model_trim(folder, parameters, offset.code), TRIM_SUPPLY_V)
    except trim.TrimError as refusal:
        print(f"trim refused: {refusal}")
        print("trim_accepted = 0")
        print(f"vref_v = {vref:.7g}")
        return 0
    codes, temps = model_judged(folder, parameters, (choice.code, offset.code), corner_temp, corner_supply)
    result = linearity.analyse(codes)
    print("trim_accepted = 1")
    print(f"trim_code = {choice.code}")
    print(f"offset_code = {offset.code}")
    print(f"intercept_mv = {1e3 * offset.intercept:.5g}")
    print(f"fs_error_pct = {fs_error_pct(codes[255]):.5g}")
    print(f"fs_drift_pct = {drift_pct(codes[255], temps):.5g}")
    for name, value in linearity.figures(result).items():
        print(f"{name} = {value:.6g}")
    print(f"vref_v = {vref:.7g}")
    for bit in range(8):
        print(f"weight{bit} = {parameters[f'weight{bit}']:.9g}")
    return 0


def temperature():
    """The model and the transistors, each trimmed by the benches' search, over temperature at the corner's supply."""
    folder = Path(environment("SIGNOFF_DIR"))
    corner_temp = float(environment("SIGNOFF_TEMP"))
    corner_supply = float(environment("SIGNOFF_VDD"))
    parameters, _ = fitted(folder, corner_temp, corner_supply)

    results = {}
    model_bench.trim_bench.write_top_level(folder)
    transistors = [".include toprung_dac.sp", "XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac"]
    for name, device in (("model", model_device(parameters)), ("transistors", transistors)):
        # keep the corner's supply, read code 255 at 27 C, then sweep temperature
        more = [f"option temp = {TRIM_TEMP_C:g}", "op", *show(f"{name}_reference", "v(out)"),
                f"dc temp {FIRST_TEMP_C} {LAST_TEMP_C} {TEMP_STEP_C}", f"wrdata {name}_temperatures.txt v(out)",
                f"option temp = {corner_temp:g}"]
        (code, offset_code), values = model_bench.trimmed_run(folder, name, device, more, ("out", "reference"))
        reference = values["reference"]
        volts = column(folder / f"{name}_temperatures.txt", len(temperatures()), FIRST_TEMP_C, TEMP_STEP_C)
        results[name] = (code, volts, reference)
        print(f"{name} trimmed to gain code {code} and offset code {offset_code}", flush=True)
        print(f"{name}_offset_code = {offset_code}")

    for name, (code, volts, reference) in results.items():
        print(f"{name}_trim_code = {code}")
        print(f"{name}_fs_27_v = {trim.full_scale(reference):.7g}")
        print(f"{name}_fs_drift_pct = {drift_pct(reference, volts):.5g}")
    for index, celsius in enumerate(temperatures()):
        label = f"m{-celsius}" if celsius < 0 else f"{celsius}"
        model_fs, transistor_fs = (trim.full_scale(results[name][1][index]) for name in ("model", "transistors"))
        print(f"fs_model_{label}_v = {model_fs:.7g}")
        print(f"fs_transistors_{label}_v = {transistor_fs:.7g}")
        print(f"fs_agreement_{label}_pct = {100.0 * (model_fs / transistor_fs - 1.0):.5g}")
    return 0


MODES = {"draw": draw, "temperature": temperature}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        print(f"usage: python3 -m toprung.records_bench {'|'.join(MODES)}", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(MODES[sys.argv[1]]())
    except (BenchError, linearity.LinearityError, measure.MeasureError, OSError, ValueError) as failure:
        print(f"records failed: {failure}", file=sys.stderr)
        sys.exit(1)
