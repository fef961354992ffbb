import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet_table  # noqa: E402


def write_values(path, rows):
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for name, where, value in rows:
            handle.write(f"{name},{where},{value},mV,schematic\n")
    return str(path)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_typical_worst_in_either_order(order):
    points = [("a", order[0]), ("b", order[1])]
    assert datasheet_table.worst_typical({"max": 5}, points) == 3.0
    assert datasheet_table.worst_typical({"min": 0}, points) == 1.0
    # nearer the upper end of 0 to 3.5 than the lower
    assert datasheet_table.worst_typical({"min": 0, "max": 3.5}, points) == 3.0
    assert datasheet_table.worst_typical({"min": 0.5, "max": 5}, points) == 1.0


def test_band_row_with_one_point():
    assert datasheet_table.worst_typical({"min": 1.1, "max": 1.3}, [("tt", 1.2)]) == 1.2


def test_typical_falls_back_to_the_tt_corner():
    full = {"quiescent": [("tt", 153.8)], "mismatch_yield": [("ss_cold, mean of 100 samples", 1.0)]}
    assert datasheet_table.typical_points("quiescent", {}, full) == [("tt", 153.8)]
    assert datasheet_table.typical_points("mismatch_yield", {}, full) is None
    assert datasheet_table.typical_points("quiescent", {"quiescent": [("tt temp=27.0 vdd=1.8", 150.0)]}, full) == \
        [("tt temp=27.0 vdd=1.8", 150.0)]


def test_least_and_greatest_over_runs(tmp_path):
    typical = write_values(tmp_path / "typical.csv", [("undershoot", "tt", 130.0)])
    first = write_values(tmp_path / "first.csv", [("undershoot", "tt", 150.0), ("undershoot", "ff", 99.5)])
    second = write_values(tmp_path / "second.csv", [("undershoot", "ss", 180.0)])
    lines, missing = datasheet_table.table([first, second], typical)
    row = [line for line in lines if line.startswith("| Undershoot, 0.1 to 5 mA")][0]
    assert "| 99.5 | 130 | 180 |" in row
    assert "undershoot" not in missing
    assert "accuracy" in missing


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.values(str(tmp_path / "absent.csv"))


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("undershoot", "tt", "high")])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.values(path)


def test_empty_values_file_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.values(path)


def test_missing_row_fails_the_command(tmp_path):
    typical = write_values(tmp_path / "typical.csv", [("undershoot", "tt", 130.0)])
    assert datasheet_table.main(["datasheet_table.py", typical, typical]) == 1
