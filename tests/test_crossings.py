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


def test_deck_sets_parameters_on_any_param_line(tmp_path, monkeypatch):
    import crossings

    # a bench whose case parameter sits apart from its supply, and is compared in an expression
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "case.spice").write_text("\n".join([
        "* case bench",
        ".lib $PDK_ROOT/lib.spice tt",
        ".param vdd=1.8 tank_q=10",
        ".param broken=0",
        ".param open_t1={broken == 2 ? 1 : 0}",
        ".end",
    ]) + "\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "PARAMS", {"case": {"broken": "2", "tank_q": "20"}})
    monkeypatch.setattr(crossings, "header", lambda *corner: "* header")

    lines = crossings.deck("case", "slow_cold").splitlines()
    print("\n".join(lines))
    assert ".param broken=2" in lines
    assert ".param  tank_q=20" in lines
    assert ".param open_t1={broken == 2 ? 1 : 0}" in lines
    assert not any(line.startswith(".lib") for line in lines)
