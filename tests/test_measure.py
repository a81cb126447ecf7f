"""Envelope measurement tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import mismatch, qsweep, startup, stress, step
from measure.waveform import (MeasureError, crossings, envelope, frequency, read_table,
                              swing)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQ = 260e6
VDD = 1.62


def irregular_time(end, seed=1):
    """Time points 5 to 40 ps apart, as a simulator places them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 40e-12, int(end / 5e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="%.8e", delimiter="  ", header=header, comments=" ")


def run_module(module, folder, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run([sys.executable, "-m", f"measure.{module}"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    return result


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


# ngspice format

def test_reads_ngspice_file():
    table = read_table(CASES / "ngspice_sine.dat", ["diff", "V(A)"])
    assert len(table["time"]) > 400
    dt = np.diff(table["time"])
    assert dt.min() < 1e-12 and dt.max() > 30e-12
    _, diff = envelope(table["time"], table["diff"])
    _, source = envelope(table["time"], table["V(A)"])
    assert np.allclose(diff, 0.4, rtol=2e-3)
    assert np.allclose(source, 0.8, rtol=2e-3)
    assert frequency(table["time"], table["diff"], cycles=4) == pytest.approx(FREQ, rel=1e-3)


def test_ngspice_file_too_short_for_50_cycles():
    table = read_table(CASES / "ngspice_sine.dat", ["diff"])
    with pytest.raises(MeasureError, match="cycles"):
        frequency(table["time"], table["diff"])
    with pytest.raises(MeasureError, match="cycles"):
        swing(table["time"], table["diff"])


# envelope, swing and frequency

def test_envelope_follows_modulation():
    time = irregular_time(400e-9)
    amplitude = 0.8 * (1 + 0.25 * np.sin(2 * np.pi * 4e6 * time))
    diff = amplitude * np.sin(2 * np.pi * FREQ * time)
    peak_time, peak_height = envelope(time, diff)
    expected = 0.8 * (1 + 0.25 * np.sin(2 * np.pi * 4e6 * peak_time))
    assert len(peak_time) == pytest.approx(2 * 400e-9 * FREQ, abs=2)
    assert np.max(np.abs(peak_height - expected)) < 1e-3

    # check that peaks sit at the carrier crests
    phase = (peak_time * FREQ * 2) % 1
    assert np.max(np.abs(phase - 0.5)) < 0.01


def test_parabola_beats_raw_samples():
    time = np.arange(0, 100e-9, 40e-12)
    diff = 0.8 * np.sin(2 * np.pi * FREQ * time + 0.3)
    _, peak_height = envelope(time, diff)
    assert np.max(np.abs(peak_height - 0.8)) < 2e-5


def test_crossing_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert crossings(time, value, 0.5, +1) == pytest.approx([0.25])
    assert crossings(time, value, 0.5, -1) == pytest.approx([2.75])


def test_swing_and_frequency_over_last_cycles():
    time = irregular_time(600e-9, seed=2)
    amplitude = np.where(time < 350e-9, 0.5, 0.75)
    diff = 0.02 + amplitude * np.sin(2 * np.pi * 258e6 * time)
    assert swing(time, diff) == pytest.approx(0.75, rel=1e-3)
    assert frequency(time, diff) == pytest.approx(258e6, rel=1e-4)


def write_stress(folder, time, vdd=VDD, pin_peak=0.0, device_peak=0.0):
    """Quiet node voltages, with one pin and one follower drain bump at 0.2 us."""
    bump = np.exp(-(((time - 0.2e-6) / 2e-9) ** 2))
    level = {name: np.full_like(time, 0.6 * vdd) for name in stress.nodes()}
    level["vdd"] = np.full_like(time, vdd)
    level["drect"] = vdd - 0.01 + device_peak * bump
    level["drepl"] = np.full_like(time, vdd - 0.01)
    level["ct"] = 0.6 * vdd + pin_peak * bump
    write_table(folder / "stress.dat", {"time": time, **level})


# start-up

def startup_case(folder, pd_falls=True, ready_rises=True, pd_back_at=None, comp_pulses=()):
    time = irregular_time(2.0e-6, seed=3)
    release = 0.1e-6
    amplitude = np.where(time > release, 0.8 * (1 - np.exp(-(time - release) / 0.3e-6)), 0.0)
    diff = amplitude * np.sin(2 * np.pi * FREQ * time)

    # ramp PD down over 1 ns, or up when pd_falls is off
    ramp = np.clip((time - release) / 1e-9, 0, 1)
    pd = VDD * (1 - ramp) if pd_falls else VDD * ramp
    if pd_back_at is not None:
        pd = np.maximum(pd, VDD * np.clip((time - pd_back_at) / 1e-9, 0, 1))

    # glitch READY before release, then raise it over 10 ns at 1.3 us and drop it at 1.6 us
    ready = np.zeros_like(time)
    ready[(time > 20e-9) & (time < 30e-9)] = VDD
    if ready_rises:
        ready = np.maximum(ready, VDD * np.clip((time - 1.3e-6) / 10e-9, 0, 1))
        ready[time > 1.6e-6] = 0.0

    # hold COMP high from 0.85 us, with any early pulses of 20 ns before that
    comp = np.where(time > 0.85e-6, VDD, 0.0)
    for start in comp_pulses:
        comp[(time > start) & (time < start + 20e-9)] = VDD
    # the tank itself swings 1% less than the pins
    write_table(folder / "startup.dat",
                {"time": time, "diff": diff, "ready": ready, "pd": pd, "comp": comp, "tank": 0.99 * diff})
    write_stress(folder, time)
    return release, amplitude, time


STRESS = ("device_excess_mv", "pin_high_mv", "pin_low_mv")


def test_startup_figures(tmp_path):
    release, amplitude, time = startup_case(tmp_path)
    result = run_module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # compute expected figures from the envelope formula
    settled = 0.8 * (1 - np.exp(-(2.0e-6 - 2e-9 - release) / 0.3e-6))
    ready = 1.3e-6 + 5e-9
    at_ready = 0.8 * (1 - np.exp(-(ready - release) / 0.3e-6))
    assert values["swing_v"] == pytest.approx(settled, rel=1e-3)
    assert values["tank_swing_v"] == pytest.approx(0.99 * settled, rel=1e-3)
    assert values["freq_mhz"] == pytest.approx(260.0, rel=1e-4)
    assert values["ready_us"] == pytest.approx((ready - release - 0.5e-9) * 1e6, abs=1e-4)
    assert values["ready_swing_err_pct"] == pytest.approx(
        abs(at_ready - settled) / settled * 100, abs=0.05)
    assert values["comp_early_rises"] == 0
    assert values["ready_drops"] == 1


@pytest.mark.parametrize("pulses, early", [((0.3e-6, 0.5e-6), 2), ((0.5e-6,), 1),
                                           ((0.02e-6, 0.95e-6), 0), ((0.77e-6,), 1)])
def test_startup_comp_early_rises(tmp_path, pulses, early):
    # the envelope reaches 90% of its final value near 0.79 us, and COMP rises for good at 0.85 us
    startup_case(tmp_path, comp_pulses=pulses)
    result = run_module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["comp_early_rises"] == early


@pytest.mark.parametrize("pd_back_at, drops", [(None, 1), (1.55e-6, 0), (1.65e-6, 1)])
def test_startup_ready_drops_only_with_pd_low(tmp_path, pd_back_at, drops):
    # READY falls at 1.6 us, which counts only while PD is still low
    startup_case(tmp_path, pd_back_at=pd_back_at)
    result = run_module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ready_drops"] == drops


def test_startup_pd_rising_is_not_a_release(tmp_path):
    startup_case(tmp_path, pd_falls=False)
    result = run_module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"swing_v", "tank_swing_v", "freq_mhz", "peak_diff_v", *STRESS}
    assert "PD never falls" in result.stdout


def test_startup_without_ready(tmp_path):
    startup_case(tmp_path, ready_rises=False)
    result = run_module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"swing_v", "tank_swing_v", "freq_mhz", "peak_diff_v", *STRESS}
    assert "READY never rises" in result.stdout


@pytest.mark.parametrize("falls", [(0.1e-6, 0.6e-6, 0.9e-6), (0.2e-6, 0.3e-6, 1.0e-6)])
def test_startup_counts_from_last_release(tmp_path, falls):
    first, rise, last = falls
    time = irregular_time(2.6e-6, seed=7)

    # PD falls, rises and falls again over 1 ns edges
    pd = VDD * (1 - np.clip((time - first) / 1e-9, 0, 1) + np.clip((time - rise) / 1e-9, 0, 1)
                - np.clip((time - last) / 1e-9, 0, 1))

    # a 1.5 V envelope before the second release, 0.8 V after it
    amplitude = np.where(time < rise, 1.5, 0.0)
    amplitude = np.where(time > last, 0.8 * (1 - np.exp(-(time - last) / 0.2e-6)), amplitude)
    diff = amplitude * np.sin(2 * np.pi * FREQ * time)

    # READY high in the first run until PD clears it, then 0.9 us after the last release
    ready = np.where((time > first + 0.05e-6) & (time < rise + 2e-9), VDD, 0.0)
    ready = np.maximum(ready, VDD * np.clip((time - last - 0.9e-6) / 10e-9, 0, 1))

    # COMP high in the first run, then 0.6 us after the last release, once the envelope is up
    comp = np.where(((time > first + 0.02e-6) & (time < rise)) | (time > last + 0.6e-6), VDD, 0.0)
    write_table(tmp_path / "startup.dat",
                {"time": time, "diff": diff, "ready": ready, "pd": pd, "comp": comp, "tank": diff})
    write_stress(tmp_path, time)

    print(f"checking release at {last * 1e6:.1f} us after a first one at {first * 1e6:.1f} us")
    result = run_module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ready_us"] == pytest.approx(0.9 + 0.005 - 0.0005, abs=1e-3)
    assert values["peak_diff_v"] == pytest.approx(0.8 * (1 - np.exp(-(2.6e-6 - last) / 0.2e-6)),
                                                  rel=5e-3)

    # READY falls with PD high at the pulse, which is no drop
    assert values["comp_early_rises"] == 0
    assert values["ready_drops"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_peak_excursion(tmp_path, sign):
    # overshoot to 1.3 V at 0.3 us on one polarity, settling to 0.8 V
    time = irregular_time(1.2e-6, seed=5)
    amplitude = 0.8 + 0.5 * np.exp(-(((time - 0.3e-6) / 60e-9) ** 2))
    carrier = np.sin(2 * np.pi * FREQ * time)
    diff = amplitude * np.where(sign * carrier > 0, carrier, 0.9 * carrier)
    pd = np.full_like(time, VDD)
    pd[time > 0.05e-6] = 0.0
    write_table(tmp_path / "startup.dat", {"time": time, "diff": diff, "ready": np.zeros_like(time), "pd": pd,
                                           "comp": np.zeros_like(time), "tank": diff})
    write_stress(tmp_path, time)
    result = run_module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["peak_diff_v"] == pytest.approx(1.3, rel=5e-3)
    assert values["swing_v"] == pytest.approx(0.8 * 1.9 / 2, rel=2e-3)


# READY in a mismatch sample

def mismatch_case(folder, ready_rises=True, drop_at=None):
    time = irregular_time(1.2e-6, seed=7)
    pd = np.where(time > 10e-9, 0.0, VDD)
    ready = np.where(time > 0.75e-6, VDD, 0.0) if ready_rises else np.zeros_like(time)
    if drop_at is not None:
        ready[(time > drop_at) & (time < drop_at + 40e-9)] = 0.0
    write_table(folder / "mismatch.dat", {"time": time, "ready": ready, "pd": pd})


@pytest.mark.parametrize("drop_at, drops", [(None, 0), (0.9e-6, 1), (0.5e-6, 0)])
def test_mismatch_ready_drops(tmp_path, drop_at, drops):
    # a gap before the first rise is no drop
    mismatch_case(tmp_path, drop_at=drop_at)
    result = run_module("mismatch", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"ready_drops": drops}


def test_mismatch_without_ready_fails(tmp_path):
    mismatch_case(tmp_path, ready_rises=False)
    result = run_module("mismatch", tmp_path)
    assert result.returncode != 0
    assert "READY never rises" in result.stderr


# setting-current steps

def second_order(elapsed, overshoot):
    """Unit step response with the given fractional overshoot, ringing at 5 MHz."""
    log = np.log(overshoot)
    zeta = -log / np.sqrt(np.pi ** 2 + log ** 2)
    damped = 2 * np.pi * 5e6
    natural = damped / np.sqrt(1 - zeta ** 2)
    phase = np.arccos(zeta)
    decay = np.exp(-zeta * natural * elapsed) / np.sqrt(1 - zeta ** 2)
    return np.where(elapsed > 0, 1 - decay * np.sin(damped * elapsed + phase), 0.0)


def step_case(folder, up, down, blip=False, edge=0.0):
    """Envelope 0.8 V stepping to 0.88 V at 0.4 us and back at 1.4 us.

    up and down are (overshoot, ripple amplitude in V); the ripple runs at 20 MHz
    over the second half of each interval only.
    """
    time = irregular_time(2.4e-6, seed=4)
    rise, fall = 0.4e-6, 1.4e-6
    low, high = 0.8, 0.88
    envelope_value = (low + (high - low) * second_order(time - rise, up[0])
                      - (high - low) * second_order(time - fall, down[0]))
    ripple = np.sin(2 * np.pi * 20e6 * time)
    envelope_value += np.where((time > rise + 0.5e-6) & (time < fall), up[1] * ripple, 0.0)
    envelope_value += np.where(time > fall + 0.5e-6, down[1] * ripple, 0.0)
    diff = envelope_value * np.sin(2 * np.pi * FREQ * time)

    iset = np.where((time >= rise) & (time < fall), 11e-6, 10e-6)
    if edge:
        iset = 10e-6 + 1e-6 * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - fall) / edge, 0, 1))
    if blip:
        iset = iset * np.where((time > 0.9e-6) & (time < 0.95e-6), 1.02, 1.0)
    write_table(folder / "step.dat", {"time": time, "diff": diff, "iset": iset})


@pytest.mark.parametrize("up, down, overshoot, ripple", [
    ((0.15, 0.002), (0.08, 0.004), 15.0, 1.0),
    ((0.08, 0.004), (0.15, 0.002), 15.0, 0.004 * 2 / 0.88 * 100),
])
def test_step_worst_of_both(tmp_path, up, down, overshoot, ripple):
    step_case(tmp_path, up, down, blip=True)
    result = run_module("step", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["overshoot_pct"] == pytest.approx(overshoot, abs=0.3)
    assert values["ripple_pct"] == pytest.approx(ripple, abs=0.03)


def test_step_found_on_a_sampled_edge(tmp_path):
    # the edges span about five samples, as ngspice leaves a 1 ps source edge
    step_case(tmp_path, (0.15, 0.002), (0.08, 0.004), edge=100e-12)
    result = run_module("step", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overshoot_pct"] == pytest.approx(15.0, abs=0.3)


def test_step_without_overshoot():
    time = irregular_time(1.0e-6, seed=5)
    rise = 0.3e-6
    envelope_value = 0.8 + 0.08 * np.clip((time - rise) / 50e-9, 0, 1)
    diff = envelope_value * np.sin(2 * np.pi * FREQ * time)
    peak_time, peak_height = envelope(time, diff)
    overshoot, ripple = step.response(peak_time, peak_height, rise, time[-1])
    assert overshoot == pytest.approx(0.0, abs=0.1)
    assert ripple == pytest.approx(0.0, abs=0.01)


def test_step_needs_up_and_down(tmp_path):
    time = irregular_time(1.0e-6, seed=6)
    diff = 0.8 * np.sin(2 * np.pi * FREQ * time)
    iset = np.where(time > 0.3e-6, 11e-6, 10e-6)
    write_table(tmp_path / "step.dat", {"time": time, "diff": diff, "iset": iset})
    result = run_module("step", tmp_path)
    assert result.returncode != 0
    assert "up and a down" in result.stderr


# swing over tank Q

def qsweep_case(folder, swings):
    for q, amplitude in swings.items():
        time = irregular_time(250e-9, seed=q)
        diff = amplitude * np.sin(2 * np.pi * FREQ * time)
        write_table(folder / f"q{q}.dat", {"time": time, "diff": diff})


@pytest.mark.parametrize("swings, deviation", [
    ({6: 0.76, 10: 0.80, 20: 0.82}, 5.0),
    ({6: 0.82, 10: 0.80, 20: 0.76}, 5.0),
    ({6: 0.81, 10: 0.80, 20: 0.83}, 3.75),
])
def test_qsweep(tmp_path, swings, deviation):
    qsweep_case(tmp_path, swings)
    result = run_module("qsweep", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for q, amplitude in swings.items():
        assert values[f"swing_q{q}_v"] == pytest.approx(amplitude, rel=1e-3)
    assert values["swing_q_dev_pct"] == pytest.approx(deviation, abs=0.03)


def test_qsweep_deviation_order():
    assert qsweep.deviation({6: 0.70, 10: 0.80, 20: 0.84}) == pytest.approx(12.5)
    assert qsweep.deviation({6: 0.84, 10: 0.80, 20: 0.70}) == pytest.approx(12.5)


def test_startup_peak_between_samples(tmp_path):
    # 64 steps of 60 ps a cycle, with every crest halfway between two samples
    step = 60e-12
    time = np.arange(0, 1.2e-6, step)
    diff = 0.8 * np.sin(2 * np.pi * (time / step - 16.5) / 64 + np.pi / 2)
    pd = np.where(time > 0.05e-6, 0.0, VDD)
    write_table(tmp_path / "startup.dat", {"time": time, "diff": diff, "ready": np.zeros_like(time), "pd": pd,
                                           "comp": np.zeros_like(time), "tank": 0.5 * diff})
    write_stress(tmp_path, time)
    result = run_module("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert np.abs(diff).max() < 0.8 * (1 - 1e-3)
    assert values["peak_diff_v"] == pytest.approx(0.8, rel=5e-5)
    assert values["tank_swing_v"] == pytest.approx(0.4, rel=5e-5)


# bad inputs

VALID = {
    "startup": lambda folder: startup_case(folder),
    "step": lambda folder: step_case(folder, (0.1, 0.0), (0.1, 0.0)),
    "qsweep": lambda folder: qsweep_case(folder, {6: 0.8, 10: 0.8, 20: 0.8}),
    "mismatch": lambda folder: mismatch_case(folder),
}
TARGET = {"startup": "startup.dat", "step": "step.dat", "qsweep": "q20.dat",
          "mismatch": "mismatch.dat"}


def spoil(path, fault):
    lines = path.read_text().splitlines()
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "garbled":
        lines[len(lines) // 2] = lines[len(lines) // 2][:30] + " x7"
        path.write_text("\n".join(lines) + "\n")
    elif fault == "column":
        names = lines[0].split()
        path.write_text("\n".join([" ".join(names[:-1])] + [
            " ".join(line.split()[:-1]) for line in lines[1:]]) + "\n")
    elif fault == "short":
        path.write_text("\n".join(lines[:2000]) + "\n")


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "column", "short"])
@pytest.mark.parametrize("module", ["startup", "step", "qsweep", "mismatch"])
def test_bad_input_fails(tmp_path, module, fault):
    VALID[module](tmp_path)
    spoil(tmp_path / TARGET[module], fault)
    result = run_module(module, tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert " = " not in result.stdout


def test_valid_inputs_pass(tmp_path):
    for module, make in VALID.items():
        make(tmp_path)
        result = run_module(module, tmp_path)
        assert result.returncode == 0, f"{module}: {result.stderr}"


def test_missing_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["SIGNOFF_VDD"] = str(VDD)
    result = subprocess.run([sys.executable, "-m", "measure.startup"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

    startup_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        startup.main()


def test_time_going_backwards(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" time diff\n 0 0\n 2e-12 0.1\n 1e-12 0.2\n 3e-12 0.3\n")
    with pytest.raises(MeasureError, match="backwards"):
        read_table(path, ["diff"])


# device and pin voltages

@pytest.mark.parametrize("device_peak, pin_peak", [(0.3, 0.1), (0.1, 0.3)])
def test_stress_figures(tmp_path, device_peak, pin_peak):
    time = irregular_time(0.4e-6, seed=8)
    write_stress(tmp_path, time, pin_peak=pin_peak, device_peak=device_peak)
    figures, device = stress.measure(tmp_path / "stress.dat", VDD)

    # the drain bump rides on VDD - 10 mV against the bulk at VSS
    assert figures["device_excess_mv"] == pytest.approx((device_peak - 0.01) * 1000, abs=1.0)
    assert device.startswith("rectifier")
    assert figures["pin_high_mv"] == pytest.approx((0.6 * VDD + pin_peak - VDD) * 1000, abs=1.0)
    assert figures["pin_low_mv"] == pytest.approx(-0.6 * VDD * 1000, abs=1.0)


def test_stress_picks_the_worst_device_in_either_order():
    time = np.linspace(0, 1e-6, 101)
    table = {"time": time, "a": np.full_like(time, 1.0), "b": np.full_like(time, 0.2),
             "c": np.full_like(time, 1.5), "d": np.full_like(time, -0.5)}
    first = {"small": ("a", "b", "vss", "vss"), "large": ("c", "d", "vss", "vss")}
    second = dict(reversed(list(first.items())))
    assert stress.largest_device_voltage(table, first) == (2.0, "large")
    assert stress.largest_device_voltage(table, second) == (2.0, "large")


def test_stress_pin_below_ground_and_above_supply():
    time = np.linspace(0, 1e-6, 101)
    low = np.where(time > 0.5e-6, -0.25, 0.5)
    table = {"time": time, "t1": low, "t2": np.full_like(time, 1.9), "ct": np.full_like(time, 0.7),
             "vdd": np.full_like(time, 1.8)}
    above, below = stress.pin_excursions(table, 1.8)
    assert above == pytest.approx(0.1)
    assert below == pytest.approx(0.25)


def test_stress_missing_node_fails(tmp_path):
    time = irregular_time(0.4e-6, seed=9)
    write_stress(tmp_path, time)
    spoil(tmp_path / "stress.dat", "column")
    with pytest.raises(MeasureError):
        stress.measure(tmp_path / "stress.dat", VDD)


def test_startup_without_stress_table_fails(tmp_path):
    startup_case(tmp_path)
    (tmp_path / "stress.dat").unlink()
    result = run_module("startup", tmp_path)
    assert result.returncode != 0
    assert "stress.dat" in result.stderr
