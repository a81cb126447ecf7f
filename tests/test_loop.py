"""Loop gain measurement tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FREQ = 260e6
KICK = 1.0e-6


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="%.10e", delimiter="  ", header=header, comments=" ")


def kick_case(tail_step=5e-3, gain=8.0, tau=24e-9, slope=0.3):
    """Swing that follows a tail step through one pole, detector linear in the swing."""
    time = np.arange(0.8e-6, 1.3e-6, 20e-12)
    after = np.clip(time - KICK, 0, None)
    rise = 1 - np.exp(-after / tau)
    amplitude = 0.8 + gain * tail_step * rise
    ripple = 2e-3 * np.sin(4 * np.pi * FREQ * time)
    return {
        "time": time,
        "diff": amplitude * np.sin(2 * np.pi * FREQ * time),
        "vdet": 0.7 + (slope + 0.1) * (amplitude - 0.8) + ripple,
        "vref": 0.75 + 0.1 * (amplitude - 0.8) + ripple / 2,
        "vtail": 0.8 + tail_step * (time > KICK) + ripple,
        "kick": ((time > KICK - 0.5e-9) & (time < KICK + 0.5e-9)).astype(float),
    }


def two_pole(frequency, dc_gain, first, second):
    """Loop of two real poles, given as the amplifier's negative response."""
    s = 1j * frequency
    return -dc_gain / ((1 + s / first) * (1 + s / second))


def exact_margin(dc_gain, first, second):
    frequency = np.logspace(2, 10, 2_000_001)
    magnitude = dc_gain / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    crossover = frequency[np.argmin(np.abs(magnitude - 1))]
    phase = -np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return crossover, 180 + phase


# plant from the kick

@pytest.mark.parametrize("tail_step, gain", [(5e-3, 8.0), (-5e-3, 8.0), (4e-3, 3.0)])
def test_plant_figures(tail_step, gain):
    figures = loop.plant(kick_case(tail_step, gain, tau=24e-9, slope=0.3))
    assert figures["env_gain"] == pytest.approx(gain, rel=0.02)
    assert figures["env_tau_ns"] == pytest.approx(24, rel=0.05)
    assert figures["detector_slope"] == pytest.approx(0.3, rel=0.02)


def test_plant_time_constant_order():
    fast = loop.plant(kick_case(tau=12e-9))["env_tau_ns"]
    slow = loop.plant(kick_case(tau=24e-9))["env_tau_ns"]
    assert fast == pytest.approx(12, rel=0.05)
    assert slow == pytest.approx(24, rel=0.05)


def test_plant_without_kick():
    case = kick_case()
    case["kick"] = np.zeros_like(case["time"])
    with pytest.raises(MeasureError, match="kick"):
        loop.plant(case)


def test_plant_kick_that_moves_nothing():
    with pytest.raises(MeasureError, match="neither"):
        loop.plant(kick_case(tail_step=0.0))


# crossover and phase margin

@pytest.mark.parametrize("dc_gain, first, second", [(1000, 1e3, 4e6), (100, 1e4, 1e6), (30, 1e5, 3e6)])
def test_margin_of_two_poles(dc_gain, first, second):
    frequency = np.logspace(4, 9, 201)
    crossover, phase_margin = loop.margin(frequency, -two_pole(frequency, dc_gain, first, second))
    expected_crossover, expected_margin = exact_margin(dc_gain, first, second)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert phase_margin == pytest.approx(expected_margin, abs=0.5)


def test_margin_rejects_positive_feedback():
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(MeasureError, match="negative feedback"):
        loop.margin(frequency, two_pole(frequency, 1000, 1e3, 4e6))


def test_margin_without_crossover():
    frequency = np.logspace(4, 9, 201)
    with pytest.raises(MeasureError, match="below one"):
        loop.margin(frequency, -two_pole(frequency, 0.5, 1e3, 4e6))


def test_loop_gain_uses_every_stage():
    frequency = np.array([1e3, 6.6e6])
    figures = {"env_gain": 8.0, "env_tau_ns": 24.0, "detector_slope": 0.25}
    gain = loop.loop_gain(frequency, np.array([-100.0, -100.0]), np.array([1.0, 1.0]), figures)
    assert gain[0].real == pytest.approx(200, rel=1e-3)
    assert np.degrees(np.angle(gain[1])) == pytest.approx(-45, abs=0.5)


@pytest.mark.parametrize("first, second, corner", [(22e6, 1e12, 22e6), (50e6, 50e6, 50e6 * 0.6436),
                                                   (22e6, 59e6, 19.6e6), (59e6, 22e6, 19.6e6)])
def test_filter_corner(first, second, corner):
    # two equal poles fall by 3 dB at sqrt(sqrt(2) - 1) of the pole
    frequency = np.logspace(2, 9, 281)
    response = 1 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    assert loop.filter_corner(frequency, response) == pytest.approx(corner, rel=0.01)


def test_filter_corner_without_a_fall():
    frequency = np.logspace(2, 9, 281)
    with pytest.raises(MeasureError, match="3 dB"):
        loop.filter_corner(frequency, np.ones_like(frequency) * (1 + 0j))


@pytest.mark.parametrize("pole, at, lag", [(20e6, 2e6, 5.71), (2e6, 2e6, 45.0), (2e6, 20e6, 84.29)])
def test_filter_lag(pole, at, lag):
    frequency = np.logspace(2, 9, 281)
    response = 1 / (1 + 1j * frequency / pole)
    assert loop.filter_lag(frequency, response, at) == pytest.approx(lag, abs=0.1)


# whole command

def ac_case(dc_gain=300, first=5e3):
    frequency = np.logspace(4, 9, 201)
    amplifier = -dc_gain / (1 + 1j * frequency / first)
    filter_response = 1 / (1 + 1j * frequency / 50e6) ** 2
    return {"frequency": frequency, "amp_re": amplifier.real, "amp_im": amplifier.imag,
            "filter_re": filter_response.real, "filter_im": filter_response.imag}


def run_command(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_margin(tmp_path):
    write_table(tmp_path / "loop_tran.dat", kick_case())
    write_table(tmp_path / "loop_ac.dat", ac_case())
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert 30 < float(values["phase_margin_deg"]) < 90
    assert float(values["crossover_mhz"]) > 0.1
    assert float(values["filter_corner_mhz"]) == pytest.approx(50 * 0.6436, rel=0.02)
    assert 0 < float(values["filter_lag_deg"]) < 10


@pytest.mark.parametrize("fault", ["missing", "column", "garbled"])
def test_command_fails_on_bad_input(tmp_path, fault):
    write_table(tmp_path / "loop_tran.dat", kick_case())
    case = ac_case()
    if fault == "column":
        del case["filter_im"]
    write_table(tmp_path / "loop_ac.dat", case)
    if fault == "missing":
        (tmp_path / "loop_tran.dat").unlink()
    elif fault == "garbled":
        lines = (tmp_path / "loop_ac.dat").read_text().splitlines()
        lines[50] = lines[50][:20] + " x"
        (tmp_path / "loop_ac.dat").write_text("\n".join(lines) + "\n")
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert " = " not in result.stdout
