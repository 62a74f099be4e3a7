import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def make_run(folder, rows, logs):
    """A signoff sim folder: values.csv rows (row, where, value) and {(bench, point, log): text}."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for (bench, point, name), text in logs.items():
        (spec / bench / point).mkdir(parents=True, exist_ok=True)
        (spec / bench / point / name).write_text(text)
    return spec / "values.csv"


def line_of(text, figure):
    found = [line for line in text.splitlines() if line.startswith(f"| {figure} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_rows_take_min_typical_and_max_over_corners(tmp_path):
    rows = [("psrr_dc", "ss_cold", 40.0), ("psrr_dc", "tt", 54.5), ("psrr_dc", "ff_hot", 61.2)]
    logs = {("psrr", corner, "run.log"): f"dc_db = 1\nat_1mhz_db = {value}\n" for corner, value in (("tt", 19.7), ("ff_hot", 12.5), ("ss_cold", 25.0))}
    run = datasheet_table.Run(make_run(tmp_path / "a", rows, logs), CORNERS)
    text = datasheet_table.table([run], "schematic", CORNERS)
    assert line_of(text, "Supply rejection, DC")[2:7] == ["40.0", "54.5", "", "dB", "A"]
    assert line_of(text, "Supply rejection, 1 MHz")[2:5] == ["12.5", "19.7", ""]
    assert "at tt, ss_cold, ff_hot" in line_of(text, "Supply rejection, DC")[1]
    assert "on the ladder schematic" in text


def test_worst_magnitude_is_the_largest_in_either_order(tmp_path):
    for index, (first, second) in enumerate(((150.0, 227.0), (227.0, 150.0))):
        rows = [("settling", "ss_cold", first), ("settling", "ff_hot", second), ("settling", "tt", 157.0)]
        run = datasheet_table.Run(make_run(tmp_path / str(index), rows, {}), CORNERS)
        cells = line_of(datasheet_table.table([run], "schematic", CORNERS), "Settling, 0 to 255")
        assert cells[2:5] == ["", "157", "227"]


def test_mismatch_rows_read_not_run_without_samples(tmp_path):
    logs = {("linearity", "tt", "post.log"): "dnl_max_lsb = 0.0433\ninl_max_lsb = 0.0284\n"}
    run = datasheet_table.Run(make_run(tmp_path / "a", [], logs), CORNERS)
    text = datasheet_table.table([run], "schematic", CORNERS)
    assert line_of(text, "DNL, codes 8 to 255")[2].startswith("not run:")
    assert line_of(text, "DNL without mismatch")[3] == "0.0433"
    assert line_of(text, "Model full-scale agreement")[2] == "not run"


def test_samples_fill_the_mismatch_rows(tmp_path):
    rows = [("dnl", f"{corner} sample {seed}", 0.01 * seed) for corner in ("tt", "ff_cold") for seed in (1, 2, 3)]
    run = datasheet_table.Run(make_run(tmp_path / "a", rows, {}), CORNERS)
    cells = line_of(datasheet_table.table([run], "extracted", CORNERS), "DNL, codes 8 to 255")
    assert cells[2:5] == ["", "0.020", "0.030"]


def test_garbled_or_missing_input_fails(tmp_path):
    path = make_run(tmp_path / "a", [("psrr_dc", "tt", "nan-ish")], {})
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.Run(path, CORNERS)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.Run(tmp_path / "b" / "spec" / "values.csv", CORNERS)
    path = make_run(tmp_path / "c", [("psrr_dc", "nokit_corner", 50)], {})
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.Run(path, CORNERS)
    (tmp_path / "report.json").write_text(json.dumps({"name": "toprung"}))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.Run(tmp_path / "report.json", CORNERS)


def test_ladder_follows_the_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["r2r_ladder"]\nschematic = "cells/{cell}.sp"\n')
    assert datasheet_table.ladder_netlist(config) == "schematic"
    config.write_text(config.read_text() + '\n[[cell]]\nname = "r2r_ladder"\nlayout = "build/layout/{cell}.gds"\n')
    assert datasheet_table.ladder_netlist(config) == "extracted"
