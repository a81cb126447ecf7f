"""Phase-noise estimate: sensitivity weights, noise factor, loop term and the frozen runs' log"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import aac_model as model
from model import pnoise
from model.aac_model import ModelError

CASES = Path(__file__).resolve().parent / "cases"


def quarter_slopes():
    """dV/dt of cos at 0, 90, 180 and 270 degrees."""
    return np.array([0.0, -1.0, 0.0, 1.0])


def test_sensitivity_follows_the_slope_squared():
    print("weights of a sine at four instants: zero at the peaks, two at the crossings")
    assert model.tank_sensitivity(quarter_slopes()) == pytest.approx([0, 2, 0, 2])
    assert model.tank_sensitivity(3 * quarter_slopes()) == pytest.approx([0, 2, 0, 2])
    with pytest.raises(ModelError):
        model.tank_sensitivity([0, 0, 0, 0])
    with pytest.raises(ModelError):
        model.tank_sensitivity([0, 1, float("nan"), 1])


def test_flat_sensitivity_and_white_noise_give_the_time_invariant_factor():
    print("flat weights and constant noise: F = 1 + P / P_Rp")
    rp = np.full(8, 2e-24)
    factor, shares = model.cyclostationary_noise_factor(np.ones(8), {"pair": np.full(8, 3e-24)}, rp)
    assert factor == pytest.approx(2.5)
    assert shares == {"pair": pytest.approx(1.5)}

    # the same constant noise under a sine's weights gives the same F
    phase = 2 * math.pi * np.arange(8) / 8
    weights = model.tank_sensitivity(-np.sin(phase))
    factor, _ = model.cyclostationary_noise_factor(weights, {"pair": np.full(8, 3e-24)}, rp)
    assert factor == pytest.approx(2.5)


def test_noise_at_the_peaks_costs_nothing_and_at_the_crossings_twice():
    print("noise only at the peaks against noise only at the zero crossings")
    weights = model.tank_sensitivity(quarter_slopes())
    rp = np.ones(4)
    at_peaks, _ = model.cyclostationary_noise_factor(weights, {"tail": np.array([1.0, 0, 1.0, 0])}, rp)
    at_crossings, _ = model.cyclostationary_noise_factor(weights, {"tail": np.array([0, 1.0, 0, 1.0])}, rp)
    assert at_peaks == pytest.approx(1.0)
    assert at_crossings == pytest.approx(2.0)


def test_noise_factor_shares_scale_and_reject_bad_input():
    weights = np.ones(4)
    rp = np.ones(4)
    _, one = model.cyclostationary_noise_factor(weights, {"a": np.full(4, 1.0), "b": np.full(4, 2.0)}, rp)
    assert one == {"a": pytest.approx(1.0), "b": pytest.approx(2.0)}
    with pytest.raises(ModelError):
        model.cyclostationary_noise_factor(weights, {"a": np.ones(3)}, rp)
    with pytest.raises(ModelError):
        model.cyclostationary_noise_factor(weights, {"a": -np.ones(4)}, rp)
    with pytest.raises(ModelError):
        model.cyclostationary_noise_factor(weights, {"a": np.ones(4)}, np.zeros(4))
    with pytest.raises(ModelError):
        model.cyclostationary_noise_factor(weights, {}, rp)


def test_fm_term_has_the_known_value():
    print("1 uV/sqrt(Hz) of swing at 1 MHz/V: S_f = 1 Hz^2/Hz, L(100 kHz) = 1 / (2 * 1e10)")
    power = model.fm_phase_noise(1e-6, 1e6)
    assert power == pytest.approx(5e-11)
    assert model.to_dbc(power) == pytest.approx(-103.01, abs=0.01)
    assert model.fm_phase_noise(1e-6, -1e6) == pytest.approx(5e-11)
    assert model.fm_phase_noise(2e-6, 1e6) == pytest.approx(4 * 5e-11)


def test_zero_slope_gives_no_loop_term():
    print("a swing that moves no frequency adds nothing")
    assert model.fm_phase_noise(1e-6, 0.0) == 0.0
    assert model.total_dbc(-113.0, 0.0) == pytest.approx(-113.0)
    assert model.total_dbc(-110.0, 1e-11) == pytest.approx(-106.99, abs=0.01)
    with pytest.raises(ModelError):
        model.total_dbc(-110.0, -1e-12)
    with pytest.raises(ModelError):
        model.to_dbc(0.0)


def test_swing_noise_follows_the_loop():
    print("comparison noise passes a high loop gain, tail noise is cut by 1 + T")
    assert model.swing_noise(1e-7, 0.25, 0.0, 0.0, 1e9) == pytest.approx(4e-7)
    assert model.swing_noise(1e-7, 0.25, 0.0, 0.0, 1.0) == pytest.approx(2e-7)
    assert model.swing_noise(0.0, 0.25, 1e-9, 100.0, 1.0) == pytest.approx(5e-8)
    assert model.swing_noise(0.0, 0.25, 1e-9, 100.0, 0.0) == pytest.approx(1e-7)
    both = model.swing_noise(1e-7, 0.25, 1e-9, 100.0, 1.0)
    assert both == pytest.approx(math.hypot(2e-7, 5e-8))
    with pytest.raises(ModelError):
        model.swing_noise(1e-7, 0.0, 0.0, 0.0, 1.0)
    with pytest.raises(ModelError):
        model.swing_noise(-1e-7, 0.25, 0.0, 0.0, 1.0)


def test_integrator_loop_at_the_offset():
    loop = model.integrator_loop(2 * math.pi * 1e6, 1e5)
    assert abs(loop) == pytest.approx(10)
    assert loop.imag < 0
    with pytest.raises(ModelError):
        model.integrator_loop(0)


def test_frozen_log_groups_and_totals():
    print("two instants of a hand-written frozen-run log")
    found = pnoise.read_noise((CASES / "pnoise_frozen.log").read_text(), count=2)
    first = found["tank"][0]
    assert first["pair"] == pytest.approx(9e-24)
    assert first["tail"] == pytest.approx(16e-24)
    assert first["tank"] == pytest.approx(4e-24)
    assert found["compare_100k"][0]["detector"] == pytest.approx(9e-16)
    assert found["compare_100k"][0]["setting_lines"] == pytest.approx(16e-16)
    assert found["supply_100k"][1] == {"total": pytest.approx(9e-18)}
    total, groups = pnoise.baseband(found, "supply_100k")
    assert total == pytest.approx(5e-18)

    # the tail noise at instant 0 is at a peak of a two-instant weight set [2, 0]
    factor, shares, rp = pnoise.thermal(found, np.array([1.0, 0.0, 1.0, 0.0])[:2])
    assert rp == pytest.approx(4e-24)
    assert shares["tail"] == pytest.approx(4.0)
    assert shares["pair"] == pytest.approx(2.25)


GARBLED = [
    ("an instant short", lambda text: text, 3),
    ("a garbled number", lambda text: text.replace("onoise_spectrum = 5.000000e-08", "onoise_spectrum = 5.0000x0e-08"), 2),
    ("a total missing", lambda text: text.replace("onoise_spectrum = 1.000000e-09\n", ""), 2),
    ("an analysis out of range", lambda text: text.replace("analysis = 6\n", "analysis = 7\n"), 2),
    ("an analysis missing", lambda text: text.replace("analysis = 5\n", "analysis = 6\n"), 2),
    ("generators off their total", lambda text: text.replace("xcore.xmt.msky130_fd_pr__nfet_01v8 = 4.0",
                                                             "xcore.xmt.msky130_fd_pr__nfet_01v8 = 8.0"), 2),
    ("a generator of no group", lambda text: text.replace("xcore.xm1.", "xother.xm1."), 2),
    ("an empty log", lambda text: "", 2),
]


@pytest.mark.parametrize("case, change, count", GARBLED, ids=[case for case, _, _ in GARBLED])
def test_frozen_log_missing_or_garbled_fails(case, change, count):
    print(f"frozen-run log with {case}")
    with pytest.raises(ModelError):
        pnoise.read_noise(change((CASES / "pnoise_frozen.log").read_text()), count=count)


def test_instants_start_at_a_rising_crossing():
    print("32 instants through the last period of a 260 MHz sine")
    time = np.arange(0, 12e-9, 5e-12)
    diff = 0.8 * np.sin(2 * math.pi * 260e6 * time + 0.3)
    times, period = pnoise.instants(time, diff)
    assert period == pytest.approx(1 / 260e6, rel=1e-4)
    assert times.size == 32
    start = np.interp(times[0], time, diff)
    assert abs(start) < 1e-3
    assert np.interp(times[8], time, diff) == pytest.approx(0.8, rel=1e-3)
    with pytest.raises(ModelError):
        pnoise.instants(time[:100], diff[:100])
    with pytest.raises(ModelError):
        pnoise.instants(time, 0.8 * np.sin(2 * math.pi * 520e6 * time))


def test_frozen_deck_holds_each_free_node():
    deck = "* t\nVDD vdd 0 1.8\nXtank t1 t2 ct 0 tank\n.control\ntran 1n 1u\n.endc\n.end\n"
    table = {"time": np.array([0.0, 1e-9, 2e-9]), "t1": np.array([1.0, 1.2, 1.4]),
             "t2": np.array([1.4, 1.2, 1.0]), "vdd": np.full(3, 1.8), "l.xtank.l1#branch": np.zeros(3)}
    text = pnoise.frozen_deck(deck, table, [0.5e-9])
    assert "Xtank t1 t2 ct 0 tank_frozen" in text
    assert "alter VHOLD0 dc = 1.1" in text
    assert "alter VHOLD1 dc = 1.3" in text
    assert "VHOLD2" not in text
    assert text.count("noise v(") == 7
    assert "noise v(vdet,vref) vshort lin 1 100000 100000 1" in text
    with pytest.raises(ModelError):
        pnoise.frozen_deck(deck.replace("Xtank t1 t2 ct 0 tank", "Xtank t1 t2 ct 0 other"), table, [0.5e-9])


def test_rp_check_catches_a_wrong_scale():
    rp = 1960.35
    expected = 4 * model.BOLTZMANN * 300.15 / rp
    pnoise.check_rp(expected, rp, 300.15)
    with pytest.raises(ModelError):
        pnoise.check_rp(2 * expected, rp, 300.15)
    with pytest.raises(ModelError):
        pnoise.check_rp(expected, rp / 2, 300.15)


def test_local_derivative_at_a_turning_point():
    print("frequency against swing through a maximum at 0.8 V")
    swing = np.linspace(0.45, 1.65, 11)
    freq = 258.7e6 - 45e6 * (swing - 0.8) ** 2
    assert model.local_derivative(0.8, swing, freq, 0.25) == pytest.approx(0, abs=1e3)
    assert model.local_derivative(0.9, swing, freq, 0.25) == pytest.approx(-9e6, rel=1e-6)
    assert model.local_derivative(0.7, swing, freq, 0.25) == pytest.approx(9e6, rel=1e-6)
    line = 250e6 - 7.5e6 * swing
    assert model.local_derivative(0.83, swing, line, 0.25) == pytest.approx(-7.5e6, rel=1e-9)
    with pytest.raises(ModelError):
        model.local_derivative(0.8, swing, freq, 0.05)
    with pytest.raises(ModelError):
        model.local_derivative(2.0, swing, freq, 0.25)
    with pytest.raises(ModelError):
        model.local_derivative(0.8, swing[::-1], freq, 0.25)


def test_period_from_every_crossing():
    print("period of a 257.3 MHz sine with a second harmonic over three periods")
    time = np.arange(0, 12e-9, 10e-12)
    phase = 2 * math.pi * 257.3e6 * time + 0.4
    diff = 0.8 * np.sin(phase) + 0.02 * np.sin(2 * phase)
    assert 1 / pnoise.period(time, diff) == pytest.approx(257.3e6, rel=2e-6)
    with pytest.raises(ModelError):
        pnoise.period(time, 0.8 * np.sin(phase / 2))
    with pytest.raises(ModelError):
        pnoise.period(time[:150], diff[:150])
