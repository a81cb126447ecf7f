"""Start-up summary tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = "tt host=0.0 package=0.0 tank_q=10.0"
ROWS = [("swing", "0.820552", "V"), ("ready_time", "1.135051", "us"), ("active_power", "1.21896", "mW"),
        ("function_tt", "0.820552", "V"), ("function_freq", "257.5035", "MHz"),
        ("ripple_vdet", "3.531622", "mV")]


def write_values(path, rows, where=CASE):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{where},{value},{unit},schematic" for name, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")


def summary(path):
    return subprocess.run([sys.executable, "-m", "measure.summary", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def cells(output):
    table = {}
    for line in output.splitlines():
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(parts) == 3 and parts[1] not in ("Value", "---"):
            table[parts[0]] = (float(parts[1]), parts[2])
    return table


def test_prints_the_four_figures(tmp_path):
    print("checking a one-case values table")
    write_values(tmp_path / "values.csv", ROWS)
    result = summary(tmp_path / "values.csv")
    assert result.returncode == 0, result.stderr
    table = cells(result.stdout)
    assert table == {"Swing": (0.8206, "V"), "Frequency": (257.5, "MHz"),
                     "READY after release": (1.135, "us"), "Power": (1.219, "mW")}
    assert CASE in result.stdout


def test_rows_in_any_order(tmp_path):
    write_values(tmp_path / "values.csv", list(reversed(ROWS)))
    result = summary(tmp_path / "values.csv")
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout)["Swing"] == (0.8206, "V")
    assert cells(result.stdout)["READY after release"] == (1.135, "us")


def test_two_cases_fail(tmp_path):
    rows = ROWS + [("swing", "0.798272", "V")]
    write_values(tmp_path / "values.csv", rows)
    result = summary(tmp_path / "values.csv")
    assert result.returncode != 0
    assert "twice" in result.stderr


@pytest.mark.parametrize("fault", ["missing", "empty", "no_power", "garbled", "nan"])
def test_bad_input_fails(tmp_path, fault):
    path = tmp_path / "values.csv"
    rows = list(ROWS)
    if fault == "no_power":
        rows = [row for row in rows if row[0] != "active_power"]
    elif fault == "garbled":
        rows[0] = ("swing", "0.82x", "V")
    elif fault == "nan":
        rows[2] = ("active_power", "nan", "mW")
    write_values(path, rows)
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    result = summary(path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "|" not in result.stdout
