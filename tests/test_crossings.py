"""Tests of the crossings table's figure parsing"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from crossings import parse_figures  # noqa: E402


def test_print_and_meas_lines():
    output = "\n".join([
        "phase_margin_deg = 6.123400e+01",
        "amp_gain_min_db     =  4.375000e+01 at=  3.000000e-01",
        "amp_out_max_v       =  1.253000e+00 from=  3.000000e-01 to=  9.000000e-01",
        "vdet_offset_mv = -3.175",
    ])
    assert parse_figures(output) == {"phase_margin_deg": 61.234, "amp_gain_min_db": 43.75,
                                     "amp_out_max_v": 1.253, "vdet_offset_mv": -3.175}


def test_sign_and_exponent_kept():
    figures = parse_figures("a = -2.5e-03\nb = 2.5e+03")
    assert figures["a"] == -0.0025
    assert figures["b"] == 2500.0


def test_garbled_lines_give_no_figure():
    output = "\n".join([
        "amp_ugf_mhz = nan",
        "precharge_ns = 1.0 2.0",
        "Error: no such vector crossover_mhz",
        "cmp_delay_ns = failed",
        "env_gain =",
    ])
    assert parse_figures(output) == {}


def test_missing_figure_fails(monkeypatch, tmp_path, capsys):
    import crossings
    import pytest

    def fake_run(bench, crossing, folder):
        figures = {name: 1.0 for name in crossings.SHOWN["precharge"]}
        if crossing == "ss_passives_low":
            del figures["vtail_err_mv"]
        return bench, crossing, figures, False

    monkeypatch.setattr(crossings, "run", fake_run)
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--benches", "precharge", "--out", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        crossings.main()
    assert stop.value.code == 1
    assert "precharge at ss_passives_low: vtail_err_mv not printed" in capsys.readouterr().out
