"""Tests of the datasheet table generator"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from datasheet_table import TableError, read_values, table, worst  # noqa: E402


def entries(*values):
    return [(value, f"corner{index}", "schematic") for index, value in enumerate(values)]


def test_worst_of_a_maximum_in_both_orders():
    assert worst(entries(0.2, 0.9), None, 1.0)[0] == 0.9
    assert worst(entries(0.9, 0.2), None, 1.0)[0] == 0.9


def test_worst_of_a_minimum_in_both_orders():
    assert worst(entries(61.0, 75.0), 60, None)[0] == 61.0
    assert worst(entries(75.0, 61.0), 60, None)[0] == 61.0


def test_worst_of_a_window_is_nearest_its_edge():
    assert worst(entries(0.72, 0.86), 0.7, 0.9)[0] == 0.72
    assert worst(entries(0.75, 0.89), 0.7, 0.9)[0] == 0.89
    assert worst(entries(0.85, 0.71), 0.7, 0.9)[0] == 0.71


def test_negative_values_keep_their_sign():
    assert worst(entries(-2.9, 0.2), -3, 3)[0] == -2.9


def write(path, text):
    path.write_text(text)
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nswing,tt,abc,V,schematic\n")
    with pytest.raises(TableError):
        read_values(path)


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path / "values.csv", "name,value\nswing,0.8\n")
    with pytest.raises(TableError):
        read_values(path)


def test_table_marks_missed_and_open_rows(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                 "zero_swing_offset,tt,-0.17,mV,layout\nzero_swing_offset,slow_cold,-3.4,mV,layout\n")
    lines = table("signoff/aac_detect.toml", read_values(path), "a test run")
    offset = next(line for line in lines if line.startswith("| zero_swing_offset "))
    assert "| -3.4 mV | slow_cold | missed | extracted |" in offset
    setting = next(line for line in lines if line.startswith("| setting_level "))
    assert "not run" in setting and "open" in setting
