"""Model equations and block-result parsing"""

import math

import numpy as np
import pytest

from model import aac_model as model
from model import bench
from model.aac_model import ModelError


def test_leeson_at_unit_noise_factor():
    print("Leeson at F = 1 against 163 uW, Q = 10, 300 K")

    # 2 k T / P (f0 / (2 Q df))^2 = 8.283e-21 / 163e-6 * 130^2 = 8.588e-13
    assert model.leeson_dbc(1, 300, 163e-6) == pytest.approx(-120.66, abs=0.02)
    assert model.leeson_dbc(2, 300, 163e-6) == pytest.approx(-120.66 + 3.01, abs=0.02)
    assert model.leeson_dbc(1, 300, 163e-6, q=20) == pytest.approx(-120.66 - 6.02, abs=0.02)


def test_leeson_rejects_bad_inputs():
    with pytest.raises(ModelError):
        model.leeson_dbc(0.5, 300, 163e-6)
    with pytest.raises(ModelError):
        model.leeson_dbc(1, 300, 0)


def test_tank_power_matches_architecture():
    print("R_p and P_sig at Q = 10 and 0.8 V")
    rp = model.tank_resistance(10)
    assert rp == pytest.approx(1960.4, rel=1e-3)
    assert model.signal_power(0.8, rp) == pytest.approx(163.2e-6, rel=1e-3)


def test_noise_factor_adds_in_power():
    print("noise factor from densities in V/sqrt(Hz)")
    assert model.noise_factor([0.0], 2e-9) == pytest.approx(1)
    assert model.noise_factor([2e-9, 2e-9], 2e-9) == pytest.approx(3)
    assert model.noise_factor([4e-9], 2e-9) == pytest.approx(5)
    with pytest.raises(ModelError):
        model.noise_factor([1e-9], 0)
    with pytest.raises(ModelError):
        model.noise_factor([], 1e-9)


def test_growth_rate_and_envelope():
    print("envelope with a known growth rate")
    rp = 2000
    rate = model.growth_rate(3e-3, rp, 3e-12)
    assert rate == pytest.approx((1.5e-3 - 0.5e-3) / 6e-12)

    # e-fold growth from 10 mV to the park swing, then one pole to the final swing
    time = np.array([0, 1 / rate, 2 / rate])
    values = model.model_envelope(time, 0.01, 1.0, 2.0, rate, 1e7)
    assert values[:2] == pytest.approx([0.01, 0.01 * math.e], rel=1e-9)
    assert model.model_time_to(0.01 * math.e ** 2, 0.01, 1.0, 2.0, rate, 1e7) == pytest.approx(2 / rate)
    grow = math.log(100) / rate
    assert model.model_time_to(1.5, 0.01, 1.0, 2.0, rate, 1e7) == pytest.approx(grow + math.log(2) / 1e7)

    # a pair too weak for the tank never starts
    assert model.growth_rate(0.5e-3, rp, 3e-12) < 0
    with pytest.raises(ModelError):
        model.model_time_to(1.5, 0.01, 1.0, 2.0, -rate, 1e7)


def test_envelope_rate_from_peaks():
    print("growth rate fitted to exponential peaks")
    times = np.linspace(0, 50e-9, 26)
    heights = 0.01 * np.exp(1e8 * times)
    assert model.envelope_rate(times, heights, 0.02, 1.0) == pytest.approx(1e8, rel=1e-6)
    assert model.first_time_at(times, heights, 0.01 * math.e) == pytest.approx(10e-9, rel=0.02)
    with pytest.raises(ModelError):
        model.first_time_at(times, heights, 10)


def test_detector_inversion_on_linear_transfer():
    print("detector inversion, VDET - VREF = 0.28 (S - 0.82)")
    amplitudes = [0.6, 0.7, 0.8, 0.9, 1.0]
    errors = [0.28 * (a - 0.82) for a in amplitudes]
    s0, slope = model.invert_detector(amplitudes, errors)
    assert s0 == pytest.approx(0.82, abs=1e-9)
    assert slope == pytest.approx(0.28, abs=1e-9)

    # a falling transfer is positive feedback
    with pytest.raises(ModelError):
        model.invert_detector(amplitudes, [-error for error in errors])

    # no crossing, or amplitudes out of order
    with pytest.raises(ModelError):
        model.invert_detector(amplitudes, [error + 1 for error in errors])
    with pytest.raises(ModelError):
        model.invert_detector(amplitudes[::-1], errors[::-1])


def test_regulated_swing_sign_and_gain():
    print("finite loop gain, 1 mV at the amplifier input")
    # T = 100 * 0.25 * 4 = 100, so 1 mV / 0.25 * 100 / 101 below S0
    swing = model.regulated_swing(0.8, 0.25, 100, 1e-3, 4)
    assert swing == pytest.approx(0.8 - 4e-3 * 100 / 101)
    assert model.regulated_swing(0.8, 0.25, 100, -1e-3, 4) > 0.8
    with pytest.raises(ModelError):
        model.regulated_swing(0.8, -0.25, 100, 1e-3, 4)


def test_interpolate_stays_in_range():
    assert model.interpolate(0.75, [0.7, 0.8], [1.0, 2.0]) == pytest.approx(1.5)
    assert model.local_slope(0.75, [0.7, 0.8, 0.9], [1.0, 2.0, 2.5]) == pytest.approx(10)
    with pytest.raises(ModelError):
        model.interpolate(0.95, [0.7, 0.8], [1.0, 2.0])


def test_figures_and_missing_results():
    print("parsing block logs")
    log = "park_v = 7.2e-01\nnoise\nx = nan\ngrid_offset = 0\ngrid_gm_s = 3e-3\ngrid_offset = 0.015\n"
    head, groups = bench.split(bench.figures(log), "grid_offset")
    assert head == {"park_v": 0.72}
    assert [group["grid_offset"] for group in groups] == [0, 0.015]
    assert bench.need(groups[0], ["grid_gm_s"], "core") == [3e-3]
    with pytest.raises(ModelError):
        bench.need(groups[1], ["grid_gm_s"], "core")

    # a garbled value is not read as a figure
    head, _ = bench.split(bench.figures("amp_gain = 1.7e+0x2\n"), "none")
    with pytest.raises(ModelError):
        bench.need(head, ["amp_gain"], "amplifier")

    # a detector log short of amplitudes
    with pytest.raises(ModelError):
        bench.detect_results("detect_amp = 0.5\ndetect_error_v = -0.1\n")


def test_amp_results_reject_nonsense():
    log = "amp_input_error_v = 1e-4\namp_gain = 0.5\namp_gm_s = 1e-5\namp_unity_hz = 1e5\namp_cout_f = 4e-12\n"
    with pytest.raises(ModelError):
        bench.amp_results(log)


def test_set_params_needs_the_parameter():
    text = ".param vdd=1.8 tank_q=10\n.param amp=0.8\n"
    assert ".param vdd=1.62 tank_q=20" in bench.set_params(text, {"vdd": 1.62, "tank_q": 20})
    with pytest.raises(ModelError):
        bench.set_params(text, {"vtail_level": 0.8})


def test_bench_needs_the_corner(monkeypatch):
    print("model bench outside signoff")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError):
        bench.corner()
