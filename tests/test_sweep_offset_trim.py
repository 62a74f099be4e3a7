import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sweep_offset_trim.py"
spec = importlib.util.spec_from_file_location("sweep_offset_trim", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def wrdata(rows):
    """Text as wrdata writes it, the scale repeated before each vector."""
    return "\n".join(" ".join(f"{temperature} {value}" for value in values) for temperature, values in rows) + "\n"


def test_drift_of_a_known_product():
    # current falls 10 % at -40 C, resistance rises 20 % at 125 C
    rows = sweep.read_sweep(wrdata([(-40.0, [-4.5e-6, 1e4]), (27.0, [-5e-6, 1e4]), (125.0, [-5e-6, 1.2e4])]), 2)
    cold, hot = sweep.drift(rows, 1)
    assert cold == pytest.approx(-0.10)
    assert hot == pytest.approx(0.20)


def test_drift_reads_the_right_column():
    rows = sweep.read_sweep(wrdata([(-40.0, [1e-6, 1e4, 2e4]), (27.0, [1e-6, 1e4, 1e4]), (125.0, [1e-6, 1e4, 1e4])]), 3)
    assert sweep.drift(rows, 1) == pytest.approx((0.0, 0.0))
    assert sweep.drift(rows, 2)[0] == pytest.approx(1.0)


def test_garbled_sweep_fails():
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep("-40 1e-6 -40\n", 2)
    with pytest.raises(sweep.SweepError):
        sweep.read_sweep("", 2)


def test_missing_temperature_fails():
    rows = sweep.read_sweep(wrdata([(-40.0, [1e-6, 1e4]), (27.0, [1e-6, 1e4])]), 2)
    with pytest.raises(sweep.SweepError):
        sweep.drift(rows, 1)


def test_spread_of_known_currents():
    mean, sigma = sweep.spread([98e-9, 102e-9, 98e-9, 102e-9])
    assert mean == pytest.approx(100e-9)
    assert sigma == pytest.approx(2.309e-2, rel=1e-3)


def test_spread_needs_two_positive_currents():
    with pytest.raises(sweep.SweepError):
        sweep.spread([1e-7])
    with pytest.raises(sweep.SweepError):
        sweep.spread([-1e-7, -2e-7])


def test_printed_values_and_a_missing_one():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nv(tg) = 4.1e-01\ni(vu0) = -7.8e-08\n"
    assert sweep.printed(text, ["v(tg)", "i(vu0)"]) == {"v(tg)": 0.41, "i(vu0)": -7.8e-08}
    with pytest.raises(sweep.SweepError):
        sweep.printed(text, ["v(tg)", "i(vu1)"])
