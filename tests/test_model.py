"""Model equations and block-result parsing"""

import math

import numpy as np
import pytest

from model import aac_model as model
from model import bench
from model import loop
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
    log = ("amp_input_error_v = 1e-4\namp_gain = 0.5\namp_gm_s = 1e-5\namp_unity_hz = 1e5\n"
           "amp_cout_f = 4e-12\namp_input_noise_10k_v = 3e-7\namp_input_noise_v = 1e-7\n"
           "amp_input_noise_1m_v = 5e-8\namp_noise_points = 3\namp_noise_last_hz = 1e6\n")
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


def test_envelope_pole():
    print("envelope pole 1 / (2 R_p C)")
    assert model.envelope_pole(2000, 3e-12) == pytest.approx(1 / 12e-9)
    with pytest.raises(ModelError):
        model.envelope_pole(0, 3e-12)


def test_mirror_pole_from_doublet():
    print("mirror pole from gm (1 + s / 2 w_m) / (1 + s / w_m)")
    omega_mirror = 2 * math.pi * 6e6
    for hz in (1e6, 5e6):
        s = 2j * math.pi * hz
        ratio = (1 + s / (2 * omega_mirror)) / (1 + s / omega_mirror)
        assert model.mirror_pole(2 * math.pi * hz, ratio) == pytest.approx(omega_mirror, rel=1e-9)

    # a pole at twice the frequency, or a lead in place of the lag, is no doublet here
    s = 2j * math.pi * 1e6
    twice = (1 + s / (4 * omega_mirror)) / (1 + s / (2 * omega_mirror))
    assert model.mirror_pole(2 * math.pi * 1e6, twice) == pytest.approx(2 * omega_mirror, rel=1e-9)
    with pytest.raises(ModelError):
        model.mirror_pole(2 * math.pi * 1e6, ratio.conjugate())
    with pytest.raises(ModelError):
        model.mirror_pole(2 * math.pi * 1e6, float("nan"))


def output_admittance(hz, conductance=1e-7, c_load=0.8e-12, c_comp=3.7e-12, r_zero=6.7e3):
    s = 2j * math.pi * hz
    return conductance + s * c_load + s * c_comp / (1 + s * r_zero * c_comp)


def test_compensation_from_admittance():
    print("C_C and R_Z C_C from the admittance at 5 MHz")
    c_comp, tau = model.compensation(2 * math.pi * 5e6, output_admittance(5e6), 1e-7, 4.5e-12)
    assert c_comp == pytest.approx(3.7e-12, rel=1e-9)
    assert tau == pytest.approx(6.7e3 * 3.7e-12, rel=1e-9)

    # a tenth of the capacitor moves the zero ten times up
    small = output_admittance(5e6, c_load=0.8e-12, c_comp=0.37e-12)
    c_comp, tau = model.compensation(2 * math.pi * 5e6, small, 1e-7, 1.17e-12)
    assert c_comp == pytest.approx(0.37e-12, rel=1e-9)
    assert tau == pytest.approx(6.7e3 * 0.37e-12, rel=1e-9)

    # a plain capacitor, or a total below the load, has no series RC
    with pytest.raises(ModelError):
        model.compensation(2 * math.pi * 5e6, 1e-7 + 2j * math.pi * 5e6 * 4.5e-12, 1e-7, 4.5e-12)
    with pytest.raises(ModelError):
        model.compensation(2 * math.pi * 5e6, output_admittance(5e6), 1e-7, 2e-12)


def test_amp_response_poles_and_zero():
    print("amplifier gain: DC, one pole, the zero's flat step")
    gm, r_out = 14e-6, 13e6
    assert abs(model.amp_response(0, gm, r_out, 0.8e-12, 3.7e-12, 25e-9, 3e7)) == pytest.approx(gm * r_out)

    # with the zero and mirror far away it is one pole on C_L + C_C
    s = 2j * math.pi * 100e3
    gain = model.amp_response(s, gm, r_out, 0.8e-12, 3.7e-12, 1e-15, 1e15)
    assert gain == pytest.approx(gm * r_out / (1 + s * r_out * 4.5e-12), rel=1e-6)

    # far above the zero, with no load, the gain flattens at gm R_Z
    s = 2j * math.pi * 10e9
    gain = model.amp_response(s, gm, r_out, 0, 3.7e-12, 6.7e3 * 3.7e-12, 1e15)
    assert abs(gain) == pytest.approx(gm * 6.7e3, rel=1e-3)

    # the mirror doublet halves the current far above its pole
    gain = model.amp_response(s, gm, r_out, 0, 3.7e-12, 6.7e3 * 3.7e-12, 2 * math.pi * 6e6)
    assert abs(gain) == pytest.approx(gm * 6.7e3 / 2, rel=1e-3)
    with pytest.raises(ModelError):
        model.amp_response(s, -gm, r_out, 0.8e-12, 3.7e-12, 25e-9, 3e7)


def test_ladder_terms_and_poles():
    print("two-pole ladder, poles at 10 and 100 MHz")
    low, high = 2 * math.pi * 10e6, 2 * math.pi * 100e6
    b1, b2 = 1 / low + 1 / high, 1 / (low * high)
    s = 2j * math.pi * 20e6
    b1_found, b2_found = model.ladder_terms(2 * math.pi * 20e6, 1 / (1 + b1 * s + b2 * s ** 2))
    assert (b1_found, b2_found) == pytest.approx((b1, b2), rel=1e-9)
    assert model.ladder_poles(b1, b2) == pytest.approx((low, high), rel=1e-9)

    # a response that leads, or complex poles, is no RC ladder
    with pytest.raises(ModelError):
        model.ladder_terms(2 * math.pi * 20e6, 1 / (1 - b1 * s + b2 * s ** 2))
    with pytest.raises(ModelError):
        model.ladder_poles(1e-9, 1e-18)


def test_crossover_margin_of_known_loops():
    print("crossover and margin of an integrator, then with a pole at the crossover")
    frequency = np.geomspace(1, 1e9, 4001)
    s = 2j * math.pi * frequency
    integrator = 1e6 / (s / (2 * math.pi) + 1)
    crossing, margin = model.crossover_margin(frequency, integrator)
    assert crossing == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)

    # a pole at the crossover takes 45 degrees and lowers the crossover
    crossing, margin = model.crossover_margin(frequency, integrator / (1 + s / (2 * math.pi * 1e6)))
    assert crossing == pytest.approx(1e6 * math.sqrt((math.sqrt(5) - 1) / 2), rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / 1e6)), abs=0.1)

    # positive feedback, no crossing, or a garbled response
    with pytest.raises(ModelError):
        model.crossover_margin(frequency, -integrator)
    with pytest.raises(ModelError):
        model.crossover_margin(frequency, integrator * 1e-7)
    with pytest.raises(ModelError):
        model.crossover_margin(frequency, np.where(frequency > 1e3, np.nan, integrator))


def test_loop_response_multiplies_the_blocks():
    print("loop gain at DC and at the envelope pole")
    amp = np.array([1000.0, 10.0 + 0j])
    s = np.array([0, 1j * 1e8])
    loop = model.loop_response(s, amp, 8, 1e8, 0.25, 0, 0)
    assert loop[0] == pytest.approx(2000)
    assert loop[1] == pytest.approx(20 / (1 + 1j))
    with pytest.raises(ModelError):
        model.loop_response(s, amp, 8, 1e8, -0.25, 0, 0)


def test_set_list_rewrites_one_loop():
    text = "foreach level 0.5 0.6 0.7\n  echo detect_amp = $level\nend\n"
    assert bench.set_list(text, "level", [0.7, 0.8]).startswith("foreach level 0.7 0.8\n")
    with pytest.raises(ModelError):
        bench.set_list(text, "offset", [0.1])
    with pytest.raises(ModelError):
        bench.set_list(text + text, "level", [0.1])


def amp_log(points=(10, 1e4, 1e6, 5e6, 2e7), gm=14e-6, r_out=13e6, c_load=0.8e-12, c_comp=3.7e-12,
            r_zero=6.7e3, omega_mirror=2 * math.pi * 6e6, filter_poles=(2 * math.pi * 15e6, 2 * math.pi * 300e6)):
    """Amp bench log from known block parameters."""
    b1 = 1 / filter_poles[0] + 1 / filter_poles[1]
    b2 = 1 / (filter_poles[0] * filter_poles[1])
    lines = []
    for hz in points:
        s = 2j * math.pi * hz
        current = gm * (1 + s / (2 * omega_mirror)) / (1 + s / omega_mirror)
        zout = 1 / (1 / r_out + s * c_load + s * c_comp / (1 + s * r_zero * c_comp))
        response = 1 / (1 + b1 * s + b2 * s ** 2)
        lines.append(f"ac_point_hz = {hz:g}")
        for name, value in (("zout", zout), ("gm", current), ("filter", response)):
            lines.append(f"ac_{name}_re          =  {value.real:.9e}")
            lines.append(f"ac_{name}_im          =  {value.imag:.9e}")
    return "\n".join(lines) + "\n"


def test_loop_parameters_from_amp_log():
    print("amplifier and filter parameters back from a known amp bench log")
    points = loop.ac_points(amp_log())
    amp = loop.amp_parameters(points)
    assert amp["gm_s"] == pytest.approx(14e-6, rel=1e-6)
    assert amp["r_out"] == pytest.approx(13e6, rel=1e-3)
    assert amp["c_comp_f"] == pytest.approx(3.7e-12, rel=1e-3)
    assert amp["c_load_f"] == pytest.approx(0.8e-12, rel=1e-2)
    assert amp["tau_zero_s"] == pytest.approx(6.7e3 * 3.7e-12, rel=1e-3)
    assert amp["omega_mirror"] == pytest.approx(2 * math.pi * 6e6, rel=1e-3)
    b1, b2 = loop.filter_terms(points)
    assert model.ladder_poles(b1, b2) == pytest.approx((2 * math.pi * 15e6, 2 * math.pi * 300e6), rel=1e-3)

    # a missing point or a garbled value fails
    with pytest.raises(ModelError):
        loop.ac_points(amp_log(points=(10, 1e4, 1e6, 2e7)))
    with pytest.raises(ModelError):
        loop.ac_points(amp_log().replace("ac_gm_im ", "ac_gm_im_x ", 1))
    with pytest.raises(ModelError):
        loop.ac_points(amp_log().replace("e-", "e-x", 1))


def test_core_grid_needs_a_rising_swing():
    print("core grid from the loop's core deck")
    log = "park_level = 0.72\n" + "".join(
        f"grid_offset = {offset}\ngrid_vtail_v = {0.72 + offset}\ngrid_swing_v = {swing}\ngrid_vcm_v = 1.2\n"
        for offset, swing in zip([0, 0.03, 0.06, 0.09, 0.12, 0.15], [0.1, 0.5, 0.7, 0.9, 1.1, 1.3]))
    core = loop.core_grid(log)
    assert core["swing_v"] == [0.5, 0.7, 0.9, 1.1, 1.3]
    assert core["vtail_v"][0] == pytest.approx(0.75)
    with pytest.raises(ModelError):
        loop.core_grid(log.replace("grid_swing_v = 0.9", "grid_swing_v = 0.6"))
    with pytest.raises(ModelError):
        loop.core_grid(log.replace("park_level = 0.72\n", ""))
