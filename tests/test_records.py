import importlib.util
from pathlib import Path

import pytest

from toprung import records_bench
from toprung.trim_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent


def load_records():
    spec = importlib.util.spec_from_file_location("records", ROOT / "scripts" / "records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# drift against 27 C


@pytest.mark.parametrize("volts, expected", [
    ([1.20, 1.21, 1.18], -1.6666667),
    ([1.18, 1.21, 1.20], -1.6666667),
    ([1.19, 1.22, 1.20], 1.6666667),
])
def test_drift_takes_the_largest_change_with_its_sign(volts, expected):
    assert records_bench.drift_pct(1.2, volts) == pytest.approx(expected)


def test_drift_is_relative_to_the_reading_at_27c():
    assert records_bench.drift_pct(0.6, [0.612]) == pytest.approx(2.0)


def test_drift_needs_a_positive_reference():
    with pytest.raises(BenchError, match="at 27 C"):
        records_bench.drift_pct(0.0, [1.2])


# wrdata columns


def test_column_reads_the_values_in_order(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text(" -4.0e+01 1.20\n -3.5e+01 1.21\n -3.0e+01 1.22\n")
    assert records_bench.column(table, 3, -40, 5) == [1.20, 1.21, 1.22]


@pytest.mark.parametrize("text, message", [
    (" -40 1.20\n -35 1.21\n", "holds 2 rows, not 3"),
    (" -40 1.20\n -30 1.21\n -35 1.22\n", "row 1 is at -30"),
    (" -40 1.20\n -35 x\n -30 1.22\n", "can't read"),
])
def test_column_refuses_a_short_or_garbled_table(tmp_path, text, message):
    table = tmp_path / "sweep.txt"
    table.write_text(text)
    with pytest.raises(Exception, match=message):
        records_bench.column(table, 3, -40, 5)


def test_temperatures_run_from_minus_40_to_125_in_5c_steps():
    temps = records_bench.temperatures()
    assert temps[0] == -40 and temps[-1] == 125 and len(temps) == 34


# the record's reading of each draw


def test_figures_read_a_draw(tmp_path):
    records = load_records()
    (tmp_path / "command.log").write_text("running ladder.sp\ntrim_accepted = 1\ndnl_max_lsb = 0.25\n")
    assert records.figures(tmp_path) == {"trim_accepted": 1.0, "dnl_max_lsb": 0.25}


@pytest.mark.parametrize("text", ["trim_accepted = 1\ndnl_max_lsb = 0.2x\n",
                                  "trim_accepted = 1\nrecords failed: ngspice failed in chain.sp\n"])
def test_figures_refuse_a_failed_or_garbled_draw(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    assert load_records().figures(tmp_path) is None


def test_a_draw_without_its_log_counts_as_failed(tmp_path):
    assert load_records().figures(tmp_path / "missing") is None


def test_spread_orders_the_values():
    values = load_records().spread([3.0, 1.0, 2.0, 10.0])
    assert (values["min"], values["median"], values["max"]) == (1.0, 2.5, 10.0)


def test_fs_error_counts_the_output_at_code_255_as_255_of_256_codes():
    assert records_bench.fs_error_pct(1.2 * 255 / 256) == pytest.approx(0, abs=1e-12)
    assert records_bench.fs_error_pct(1.2) == pytest.approx(100 / 255, rel=1e-9)
