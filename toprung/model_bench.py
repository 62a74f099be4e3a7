"""Model testbench: fit the Verilog-A model to block runs at the corner, trim it and the transistors, compare full scale."""

import cmath
import dataclasses
import importlib.util
import math
import re
import sys
from pathlib import Path

from . import measure, trim, trim_bench
from .trim_bench import BenchError, environment, simulate

ROOT = trim_bench.ROOT
MODEL_SOURCE = ROOT / "models" / "toprung_dac.va"
MODEL_BINARY = ROOT / "build" / "models" / "toprung_dac.osdi"
TITLE = "toprung model"

# block runs
LADDER_VREF_V = 0.6
NOMINAL_TRIM = 36
TRIM_TEMP_C = 27.0
TRIM_SUPPLY_V = 1.8
DRIFT_TEMPS_C = (-40.0, 125.0)
DRIFT_SUPPLIES_V = (1.62, 1.98)
LOAD_OHM = 10e3
EXTRA_LOAD_A = 100e-6
LOW_BIT = 3
# the buffer's input is fed through the ladder's output resistance, so LAD sits at 2/3 of the source
STAND_IN_OHM = 10e3
STAND_IN_FACTOR = 1.5

NUMBER = re.compile(r"\s*(\w+) = (\S+)\s*$")


@dataclasses.dataclass
class Drift:
    """Change with temperature (dt from the trim temperature) and supply (dv from the trim supply)."""

    temperature_linear: float = 0.0
    temperature_quadratic: float = 0.0
    supply_linear: float = 0.0
    supply_quadratic: float = 0.0
    cross: float = 0.0

    def at(self, dt, dv):
        return (self.temperature_linear * dt + self.temperature_quadratic * dt * dt + self.supply_linear * dv
                + self.supply_quadratic * dv * dv + self.cross * dt * dv)


@dataclasses.dataclass
class Condition:
    name: str
    temp: float
    supply: float
    trim_code: int = NOMINAL_TRIM
    low_level: bool = False
    extra_a: float = 0.0
    powerdown: bool = False
    offset_code: int = trim.OFFSET_UNTRIMMED_CODE
    low_range: bool = False


def readings(text, prefix, names):
    """{name: value} of lines 'PREFIX_NAME = number'; each name exactly once and finite, nothing else under the prefix."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if not match or not match[1].startswith(f"{prefix}_"):
            continue
        name = match[1][len(prefix) + 1:]
        if name not in names:
            raise BenchError(f"unexpected reading {match[1]}")
        if name in found:
            raise BenchError(f"{match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{match[1]} reads '{match[2]}', not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{match[1]} reads {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no reading of {', '.join(f'{prefix}_{name}' for name in missing)}")
    return found


def trim_code(text, name="trim_code", count=trim.CODES):
    """A code that benches/trim.inc settled on, the gain trim's unless named."""
    codes = re.findall(rf"(?m)^\s*{name} = (\S+)\s*$", text)
    if len(codes) != 1:
        raise BenchError(f"the trim search printed {len(codes)} of {name}, not one")
    if not re.fullmatch(r"\d+", codes[0]) or int(codes[0]) >= count:
        raise BenchError(f"the trim search ended at {name} '{codes[0]}'")
    return int(codes[0])


def trim_codes(text):
    """The gain and offset trim codes of benches/trim.inc."""
    return trim_code(text), trim_code(text, "offset_code", trim.OFFSET_CODES)


def fit_ladder(values, vref):
    """Bit weights per volt of VREF, the output at code 0, and what superposition misses at code 255."""
    offset = values["code0"]
    weights = [(values[f"bit{bit}"] - offset) / vref for bit in range(8)]
    if any(weight <= 0 for weight in weights) or any(later <= earlier for earlier, later in zip(weights, weights[1:])):
        raise BenchError(f"the ladder's bit weights do not rise from the LSB: {weights}")
    residual = values["code255"] - (vref * sum(weights) + offset)
    return weights, offset, residual


def fit_gain_law(vref_low, vref_high, steps, string_units):
    """vcore and tap_units of vref = vcore string_units / (tap_units - code), from the lowest and highest trim codes."""
    if not 0 < vref_low < vref_high:
        raise BenchError(f"VREF does not rise with the trim code: {vref_low} V at code 0, {vref_high} V at code {steps}")
    ratio = vref_high / vref_low
    tap_units = steps * ratio / (ratio - 1.0)
    return vref_low * tap_units / string_units, tap_units


def gain_law(vcore, tap_units, string_units, code):
    return vcore * string_units / (tap_units - code)


def quadratic(x1, y1, x2, y2):
    """a and b of y = a x + b x2 through two points off the origin."""
    if x1 == 0 or x2 == 0 or x1 == x2:
        raise BenchError(f"a drift needs two distinct points off the trim conditions, not {x1} and {x2}")
    b = (y1 / x1 - y2 / x2) / (x1 - x2)
    return y1 / x1 - b * x1, b


def fit_drift(center, points, relative):
    """Drift through {(dt, dv): value}: two points on each axis, and the cross term from one point off both if given."""
    def change(value):
        return value / center - 1.0 if relative else value - center

    on_temp = sorted((dt, change(value)) for (dt, dv), value in points.items() if dv == 0 and dt != 0)
    on_supply = sorted((dv, change(value)) for (dt, dv), value in points.items() if dt == 0 and dv != 0)
    off = [(dt, dv, change(value)) for (dt, dv), value in points.items() if dt != 0 and dv != 0]
    if len(on_temp) != 2 or len(on_supply) != 2 or len(off) > 1:
        raise BenchError(f"a drift needs two temperatures, two supplies and at most one corner, not {sorted(points)}")
    drift = Drift(*quadratic(*on_temp[0], *on_temp[1]), *quadratic(*on_supply[0], *on_supply[1]))
    for dt, dv, value in off:
        drift.cross = (value - drift.at(dt, dv)) / (dt * dv)
    return drift


def open_circuit(out, extra_a, resistance):
    """The buffer's output with the rated load and any extra current taken off."""
    return out + resistance * (out / LOAD_OHM + extra_a)


def output_resistance(out, out_loaded, extra_a):
    current = out / LOAD_OHM
    current_loaded = out_loaded / LOAD_OHM + extra_a
    resistance = (out - out_loaded) / (current_loaded - current)
    if not 0 < resistance < 1e3:
        raise BenchError(f"the buffer's output resistance reads {resistance:.4g} Ohm")
    return resistance


def powerdown_resistance(out, injected_a):
    """OUT to VSS in power-down, from the voltage that a current into OUT sets against the rated load."""
    current = injected_a - out / LOAD_OHM
    if out <= 0 or current <= 0:
        raise BenchError(f"power-down reads {out:.4g} V at OUT with {injected_a:.3g} A into it")
    return out / current


def two_poles(rows):
    """Pole frequency, Q and DC gain of OUT over LAD, from wrdata rows of frequency, OUT (re, im), frequency, LAD (re, im)."""
    if len(rows) < 3:
        raise measure.MeasureError("the AC table has fewer than three frequencies")
    if any(row[0] != row[3] for row in rows):
        raise measure.MeasureError("the AC table's two frequency columns differ")
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise measure.MeasureError("the AC frequencies do not rise from above zero")
    if any(row[4] == 0 and row[5] == 0 for row in rows):
        raise measure.MeasureError("LAD reads zero in the AC table")
    response = [complex(row[1], row[2]) / complex(row[4], row[5]) for row in rows]
    dc_gain = abs(response[0])
    if abs(cmath.phase(response[0])) > math.radians(5):
        raise measure.MeasureError(f"the response starts at {math.degrees(cmath.phase(response[0])):.1f} deg, not near DC")

    # unwrap the phase from DC and find where it passes -90 deg
    phases = [cmath.phase(response[0])]
    for earlier, later in zip(response, response[1:]):
        phases.append(phases[-1] + (cmath.phase(later) - cmath.phase(earlier) + math.pi) % (2 * math.pi) - math.pi)
    quarter = -math.pi / 2
    for index in range(1, len(phases)):
        if phases[index] <= quarter < phases[index - 1]:
            break
    else:
        raise measure.MeasureError("the phase of OUT over LAD never reaches -90 deg")
    low, high = index - 1, index
    fraction = (phases[low] - quarter) / (phases[low] - phases[high])
    frequency = math.exp(math.log(frequencies[low]) + fraction * math.log(frequencies[high] / frequencies[low]))
    magnitude = math.exp(math.log(abs(response[low])) + fraction * math.log(abs(response[high]) / abs(response[low])))
    return frequency, magnitude / dc_gain, dc_gain


def agreement_pct(model_v255, transistor_v255):
    """Full-scale agreement in percent; FS is 256 V(255) / 255 for both, so the ratio is that of the readings."""
    if transistor_v255 <= 0:
        raise BenchError(f"the transistors read {transistor_v255} V at code 255")
    return 100.0 * (trim.full_scale(model_v255) / trim.full_scale(transistor_v255) - 1.0)


def string_units():
    """Units of the trim string, from its generator."""
    spec = importlib.util.spec_from_file_location("gen_trim_string", ROOT / "scripts" / "gen_trim_string.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator.BOTTOM + generator.STEPS + generator.TOP, generator.STEPS


def includes():
    return [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]


def show(name, expression):
    """Print a reading to ngspice's numdgt digits; echo would round it to six."""
    return [f"let {name} = {expression}", f"print {name}"]


def levels(prefix, code, bits, supply):
    return [f"alter {prefix}{bit} dc = {supply * ((code >> bit) & 1):.6g}" for bit in range(bits)]


def ladder_run(folder, supply):
    """The ladder and its nine drivers from an ideal VREF, loaded by out_gain."""
    netlist = [*includes(),
               "VSUP vdd 0 {vdd}",
               f"VREF vref 0 {LADDER_VREF_V}",
               *[f"XDRV{bit} vdd 0 d{bit} gr{bit} gg{bit} ladder_driver" for bit in range(8)],
               "XDRV8 vdd 0 0 gr8 gg8 ladder_driver",
               "XLADDER 0 vref " + " ".join(f"gr{bit}" for bit in range(9)) + " " + " ".join(f"gg{bit}" for bit in range(9)) + " lad r2r_ladder",
               "XGAIN vdd 0 0 lad inp out fb out_gain",
               "VOUT out 0 0",
               "CVREF vref 0 200f",
               "CLAD lad 0 50f",
               *[f"VD{bit} d{bit}s 0 0\nRD{bit} d{bit}s d{bit} 1k" for bit in range(8)]]
    control = ["destroy all", "op", *show("ladder_code0", "v(lad)")]
    for bit in range(8):
        control += [f"alter vd{bit} dc = {supply}", "destroy all", "op", *show(f"ladder_bit{bit}", "v(lad)"), f"alter vd{bit} dc = 0"]
    control += [*[f"alter vd{bit} dc = {supply}" for bit in range(8)], "destroy all", "op",
                *show("ladder_code255", "v(lad)"), *show("ladder_current255", "i(vref)")]
    text = simulate(folder, "ladder", "\n".join(netlist), "\n".join(control), TITLE)
    return readings(text, "ladder", ["code0", *[f"bit{bit}" for bit in range(8)], "code255", "current255"])


def chain_conditions(corner_temp, corner_supply):
    base = Condition("base", TRIM_TEMP_C, TRIM_SUPPLY_V)
    axes = [Condition("cold", DRIFT_TEMPS_C[0], TRIM_SUPPLY_V), Condition("hot", DRIFT_TEMPS_C[1], TRIM_SUPPLY_V),
            Condition("low", TRIM_TEMP_C, DRIFT_SUPPLIES_V[0]), Condition("high", TRIM_TEMP_C, DRIFT_SUPPLIES_V[1])]
    corner = next((point for point in [base, *axes] if (point.temp, point.supply) == (corner_temp, corner_supply)), None)
    extra = [] if corner else [Condition("corner", corner_temp, corner_supply)]
    return [base,
            Condition("trim0", TRIM_TEMP_C, TRIM_SUPPLY_V, trim_code=0, extra_a=EXTRA_LOAD_A),
            Condition("trim63", TRIM_TEMP_C, TRIM_SUPPLY_V, trim_code=63),
            Condition("offset0", TRIM_TEMP_C, TRIM_SUPPLY_V, offset_code=0),
            Condition("offset31", TRIM_TEMP_C, TRIM_SUPPLY_V, offset_code=trim.OFFSET_CODES - 1),
            Condition("range", TRIM_TEMP_C, TRIM_SUPPLY_V, low_range=True),
            *axes, *extra,
            Condition("corner_low", corner_temp, corner_supply, low_level=True),
            Condition("powerdown", corner_temp, corner_supply, extra_a=-EXTRA_LOAD_A, powerdown=True)], (corner or extra[0]).name


def chain_run(folder, conditions, high_source, low_source, corner_temp, corner_supply):
    """ref_core, ref_amp and trim_string loaded by the ladder at code 255, beside out_amp and out_gain fed from a stand-in."""
    netlist = [*includes(),
               "VSUP vdd 0 {vdd}",
               "VPDS pds 0 0",
               "RPD pds pd 1k",
               "XCORE vdd 0 pd vcore ibref ibout ref_core",
               "XREFAMP vdd 0 pd ibref vcore tap vref ref_amp",
               "XTRIM vdd 0 vref tap t0 t1 t2 t3 t4 t5 trim_string",
               *[f"VT{bit} t{bit}s 0 0\nRT{bit} t{bit}s t{bit} 1k" for bit in range(6)],
               "CVCORE vcore 0 50f",
               "CIBREF ibref 0 50f",
               "CIBOUT ibout 0 100f",
               "CVREF vref 0 200f",
               "* the ladder at code 255 loads VREF",
               "VONES ones 0 {vdd}",
               *[f"RL{bit} ones l{bit} 1k\nXLDRV{bit} vdd 0 l{bit} lgr{bit} lgg{bit} ladder_driver" for bit in range(8)],
               "XLDRV8 vdd 0 0 lgr8 lgg8 ladder_driver",
               "XLADDER 0 vref " + " ".join(f"lgr{bit}" for bit in range(9)) + " " + " ".join(f"lgg{bit}" for bit in range(9)) + " ladl r2r_ladder",
               "XLGAIN vdd 0 0 ladl linp lout lfb out_gain",
               "VLOUT lout 0 0",
               "CLADL ladl 0 50f",
               "* output buffer fed through the ladder's output resistance, into the rated load",
               f"VLAD ladsrc 0 {high_source:.9g}",
               f"RLAD ladsrc lad {STAND_IN_OHM:g}",
               *[f"VO{bit} o{bit}s 0 0\nRO{bit} o{bit}s o{bit} 1k" for bit in range(5)],
               "VG gs 0 0",
               "RG gs g 1k",
               "XGAIN vdd 0 g lad tapped out fb out_gain",
               "XHOLD vdd 0 pd 0 0 0 0 0 0 0 0 tapped inp deglitch",
               "XOUTAMP vdd 0 pd ibout inp fb out o0 o1 o2 o3 o4 out_amp",
               "CLAD lad 0 50f",
               "COUT out 0 100f",
               f"RLOAD out 0 {LOAD_OHM:g}",
               "CLOAD out 0 10p",
               "IEXTRA out 0 0"]
    control = []
    for point in conditions:
        control += [f"option temp = {point.temp:g}", f"alter vsup dc = {point.supply:g}", f"alter vones dc = {point.supply:g}",
                    *levels("vt", point.trim_code, 6, point.supply), *levels("vo", point.offset_code, 5, point.supply),
                    f"alter vg dc = {point.supply if point.low_range else 0:g}",
                    f"alter vlad dc = {low_source if point.low_level else high_source:.9g}", f"alter iextra dc = {point.extra_a:g}",
                    f"alter vpds dc = {point.supply if point.powerdown else 0:g}",
                    "destroy all", "op",
                    *[line for name in ("vref", "out", "lad") for line in show(f"chain_{point.name}_{name}", f"v({name})")]]

    # close with the buffer's response at the corner, at full scale
    control += [f"option temp = {corner_temp:g}", f"alter vsup dc = {corner_supply:g}", f"alter vones dc = {corner_supply:g}",
                *levels("vt", NOMINAL_TRIM, 6, corner_supply), *levels("vo", trim.OFFSET_UNTRIMMED_CODE, 5, corner_supply),
                "alter vg dc = 0", f"alter vlad dc = {high_source:.9g}", "alter iextra dc = 0",
                "alter vpds dc = 0", "alter vlad ac = 1", "destroy all", "ac dec 20 10k 1g", "wrdata bandwidth.txt v(out) v(lad)"]
    text = simulate(folder, "chain", "\n".join(netlist), "\n".join(control), TITLE)
    names = [f"{point.name}_{name}" for point in conditions for name in ("vref", "out", "lad")]
    return readings(text, "chain", names), two_poles(measure.read_table(folder / "bandwidth.txt", 6))


def trimmed_run(folder, name, device, more=(), names=("out",)):
    """The whole DAC, or the model, trimmed by benches/trim.inc, then at code 255 at the corner, then any more control lines."""
    benches = ROOT / "benches"
    netlist = [*includes(), *device,
               f".include {benches / 'dut.inc'}",
               f".include {benches / 'code_dc.inc'}",
               "VRAMP vramp 0 0",
               "VPD pds 0 0",
               f".include {benches / 'trim.inc'}"]
    control = ["alter vcode dc = 255", "destroy all", "op", *show(f"{name}_out", "v(out)"), *more]
    text = simulate(folder, name, "\n".join(netlist), "\n".join(control), TITLE)
    return trim_codes(text), readings(text, name, list(names))


def low_range(name, supply):
    """Control lines that read code 255 again in the 0.6 V range."""
    return [f"alter @vg[pwl] = [ 0 {supply:g} ]", "destroy all", "op", *show(f"{name}_out_g1", "v(out)")]


def read_at_code(folder, name, device, codes, supply):
    """Code 255 at the corner in both ranges with the trim pins set to given (gain, offset) codes, without a trim search."""
    benches = ROOT / "benches"
    netlist = [*includes(), *device,
               f".include {benches / 'dut.inc'}",
               f".include {benches / 'code_dc.inc'}",
               "VRAMP vramp 0 0",
               "VPD pds 0 0"]
    control = ["alter vcode dc = 255", *levels("vt", codes[0], 6, supply), *levels("vo", codes[1], 5, supply),
               "op", *show(f"{name}_out", "v(out)"), *low_range(name, supply)]
    text = simulate(folder, name, "\n".join(netlist), "\n".join(control), TITLE)
    return readings(text, name, ["out", "out_g1"])


def model_device(parameters):
    """The model's instance; pre_osdi loads it before ngspice reads the netlist."""
    if not MODEL_BINARY.is_file():
        raise BenchError(f"{MODEL_BINARY} is missing; run make model")
    if MODEL_BINARY.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise BenchError(f"{MODEL_BINARY} is older than {MODEL_SOURCE.name}; run make model")
    return [".control", f"pre_osdi {MODEL_BINARY}", ".endc",
            ".model toprung_dac_va toprung_dac",
            "NDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac_va",
            *[f"+ {name}={value:.10g}" for name, value in parameters.items()]]


def fit(ladder, chain, poles, corner_name, corner_temp, corner_supply, units, steps):
    """The model's parameters from the block readings."""
    weights, ladder_offset, residual = fit_ladder(ladder, LADDER_VREF_V)
    vcore, tap_units = fit_gain_law(chain["trim0_vref"], chain["trim63_vref"], steps, units)

    # the conditions around the trim point at which drift is read
    around = {"cold": (DRIFT_TEMPS_C[0] - TRIM_TEMP_C, 0.0), "hot": (DRIFT_TEMPS_C[1] - TRIM_TEMP_C, 0.0),
              "low": (0.0, DRIFT_SUPPLIES_V[0] - TRIM_SUPPLY_V), "high": (0.0, DRIFT_SUPPLIES_V[1] - TRIM_SUPPLY_V)}
    if corner_name == "corner":
        around["corner"] = (corner_temp - TRIM_TEMP_C, corner_supply - TRIM_SUPPLY_V)
    vref_drift = fit_drift(chain["base_vref"], {place: chain[f"{name}_vref"] for name, place in around.items()}, relative=True)

    # the buffer's output resistance from the extra load, then its open-circuit gain at the corner
    resistance = output_resistance(chain["base_out"], chain["trim0_out"], EXTRA_LOAD_A)
    high = open_circuit(chain[f"{corner_name}_out"], 0.0, resistance)
    low = open_circuit(chain["corner_low_out"], 0.0, resistance)
    gain = (high - low) / (chain[f"{corner_name}_lad"] - chain["corner_low_lad"])

    def offset(name):
        return open_circuit(chain[f"{name}_out"], 0.0, resistance) - gain * chain[f"{name}_lad"]

    # the offset trim's step over its whole span, and the 0.6 V range's share of the ladder term
    offset_step = (offset("offset31") - offset("offset0")) / (trim.OFFSET_CODES - 1)
    if offset_step <= 0:
        raise BenchError(f"the offset trim moves OUT by {1e3 * offset_step:.4g} mV a code, not up")
    range_ratio = (open_circuit(chain["range_out"], 0.0, resistance) - offset("base")) / (gain * chain["base_lad"])

    offset_drift = fit_drift(offset("base"), {place: offset(name) for name, place in around.items()}, relative=False)
    frequency, q, _ = poles
    parameters = {**{f"weight{bit}": weight for bit, weight in enumerate(weights)},
                  "ladder_offset": ladder_offset, "vcore": vcore, "string_units": units, "tap_units": tap_units,
                  "temperature_nominal": TRIM_TEMP_C, "supply_nominal": TRIM_SUPPLY_V,
                  **{f"vref_{name}": value for name, value in dataclasses.asdict(vref_drift).items()},
                  "gain": gain, "offset": offset("base"),
                  **{f"offset_{name}": value for name, value in dataclasses.asdict(offset_drift).items()},
                  "offset_step": offset_step, "range_ratio": range_ratio,
                  "pole_frequency": frequency, "pole_q": q, "output_resistance": resistance,
                  "powerdown_resistance": powerdown_resistance(chain["powerdown_out"], EXTRA_LOAD_A)}
    law_error = 100.0 * (gain_law(vcore, tap_units, units, NOMINAL_TRIM) / chain["base_vref"] - 1.0)
    return parameters, residual, law_error


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner_temp = float(environment("SIGNOFF_TEMP"))
    corner_supply = float(environment("SIGNOFF_VDD"))
    units, steps = string_units()

    # ladder weights from an ideal VREF
    ladder = ladder_run(folder, corner_supply)
    print(f"ladder reads {ladder['code255']:.6f} V at code 255 from {LADDER_VREF_V} V", flush=True)

    # reference drift, gain law and buffer
    conditions, corner_name = chain_conditions(corner_temp, corner_supply)
    high_source = STAND_IN_FACTOR * ladder["code255"]
    low_source = STAND_IN_FACTOR * ladder[f"bit{LOW_BIT}"]
    chain, poles = chain_run(folder, conditions, high_source, low_source, corner_temp, corner_supply)
    parameters, residual, law_error = fit(ladder, chain, poles, corner_name, corner_temp, corner_supply, units, steps)
    print(f"VREF {chain['base_vref']:.6f} V at trim code {NOMINAL_TRIM}, 27 C and 1.8 V", flush=True)

    # Trim the transistors by the benches' search, then read both at code 255 at the corner with the
    # transistors' trim code. A model trimmed by its own search trims its own gain error away.
    trim_bench.write_top_level(folder)
    transistors = [".include toprung_dac.sp", "XDUT vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 o0 o1 o2 o3 o4 g pd out toprung_dac"]
    codes_transistors, transistors_read = trimmed_run(folder, "transistors", transistors, low_range("transistors", corner_supply),
                                                      ("out", "out_g1"))
    model_read = read_at_code(folder, "model", model_device(parameters), codes_transistors, corner_supply)
    out_transistors, out_model = transistors_read["out"], model_read["out"]

    # the model's own search, for comparison only
    codes_model, _ = trimmed_run(folder, "model_trimmed", model_device(parameters))

    print(f"fs_agreement_pct = {agreement_pct(out_model, out_transistors):.5g}")
    print(f"fs_agreement_g1_pct = {agreement_pct(model_read['out_g1'], transistors_read['out_g1']):.5g}")
    print(f"fs_model_v = {trim.full_scale(out_model):.7g}")
    print(f"fs_transistors_v = {trim.full_scale(out_transistors):.7g}")
    print(f"trim_code_model = {codes_model[0]}")
    print(f"trim_code_transistors = {codes_transistors[0]}")
    print(f"offset_code_model = {codes_model[1]}")
    print(f"offset_code_transistors = {codes_transistors[1]}")
    for name, value in parameters.items():
        print(f"{name} = {value:.7g}")
    print(f"vref_v = {chain['base_vref']:.7g}")
    print(f"vref_law_error_pct = {law_error:.4g}")
    print(f"ladder_residual_uv = {1e6 * residual:.4g}")
    print(f"buffer_dc_gain = {poles[2]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError, ValueError) as failure:
        print(f"model failed: {failure}", file=sys.stderr)
        sys.exit(1)
