"""Tone injection measurement on synthetic waveforms"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import inject
from measure.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
CARRIER_HZ = 260e6
STEP_S = 50e-12
STOP_S = 23e-6


def fm_table(deviation_hz, vref_v, freq_phase_deg=0.0, swing_v=0.8, swing_tone_v=0.0, vtail_v=0.0,
             second_hz=0.0):
    """Tank with a frequency and swing tone, and flat levels carrying tones at VREF, VDET and VTAIL.

    VREF is cos(w t), and the frequency is carrier + deviation cos(w t + phase) + second cos(2 w t).
    """
    time = np.arange(0.0, STOP_S + STEP_S / 2, STEP_S)
    omega = 2 * math.pi * inject.TONE_HZ
    shift = math.radians(freq_phase_deg)
    phase = (2 * math.pi * CARRIER_HZ * time + deviation_hz / inject.TONE_HZ * np.sin(omega * time + shift)
             + second_hz / (2 * inject.TONE_HZ) * np.sin(2 * omega * time))
    diff = (swing_v + swing_tone_v * np.cos(omega * time)) * np.sin(phase)

    # add 2f ripple on the levels, as the rectifier leaves it
    ripple = 2e-3 * np.cos(2 * phase)
    tone = np.cos(omega * time)
    return {"time": time, "t1": 1.2 + diff / 2, "t2": 1.2 - diff / 2,
            "vref": 0.79 + vref_v * tone + ripple, "vdet": 0.80 + vref_v * tone + ripple,
            "vtail": 0.77 + vtail_v * np.cos(omega * time + math.pi / 2) + ripple}


def test_known_deviation():
    print("100 kHz deviation in phase with a 3 mV VREF tone")
    figures = inject.measure(fm_table(100e3, 3e-3))
    assert figures["inject_freq_dev_khz"] == pytest.approx(100, rel=0.01)
    assert figures["inject_vref_mv"] == pytest.approx(3, rel=0.01)
    assert figures["inject_ratio_mhz_per_v"] == pytest.approx(100e3 / 3e-3 * 1e-6, rel=0.01)
    assert figures["inject_phase_deg"] == pytest.approx(0, abs=1)
    assert figures["inject_mean_freq_mhz"] == pytest.approx(260, abs=0.01)
    assert figures["inject_swing_v"] == pytest.approx(0.8, rel=0.005)


def test_anti_phase_gives_negative_ratio():
    print("deviation in anti-phase with VREF")
    figures = inject.measure(fm_table(100e3, 3e-3, freq_phase_deg=180))
    assert figures["inject_ratio_mhz_per_v"] == pytest.approx(-100e3 / 3e-3 * 1e-6, rel=0.01)
    assert abs(figures["inject_phase_deg"]) == pytest.approx(180, abs=1)


def test_quarter_phase_keeps_sign_of_nearer_axis():
    print("deviation 60 degrees ahead of VREF, then 120 degrees")
    ahead = inject.measure(fm_table(20e3, 2e-3, freq_phase_deg=60))
    assert ahead["inject_phase_deg"] == pytest.approx(60, abs=1)
    assert ahead["inject_ratio_mhz_per_v"] == pytest.approx(10, rel=0.01)
    behind = inject.measure(fm_table(20e3, 2e-3, freq_phase_deg=120))
    assert behind["inject_phase_deg"] == pytest.approx(120, abs=1)
    assert behind["inject_ratio_mhz_per_v"] == pytest.approx(-10, rel=0.01)


@pytest.mark.parametrize("deviation_hz, vref_v", [(40e3, 2e-3), (5e3, 10e-3)])
def test_unequal_amplitudes(deviation_hz, vref_v):
    print(f"{deviation_hz * 1e-3:g} kHz against {vref_v * 1e3:g} mV")
    figures = inject.measure(fm_table(deviation_hz, vref_v))
    assert figures["inject_freq_dev_khz"] == pytest.approx(deviation_hz * 1e-3, rel=0.01)
    assert figures["inject_vref_mv"] == pytest.approx(vref_v * 1e3, rel=0.01)
    assert figures["inject_ratio_mhz_per_v"] == pytest.approx(deviation_hz / vref_v * 1e-6, rel=0.01)


def test_swing_and_tail_tones():
    print("10 mV swing tone and 4 mV tail tone a quarter period ahead")
    figures = inject.measure(fm_table(30e3, 3e-3, swing_tone_v=10e-3, vtail_v=4e-3))
    assert figures["inject_swing_tone_mv"] == pytest.approx(10, rel=0.02)
    assert figures["inject_slope_mhz_per_v"] == pytest.approx(3.0, rel=0.02)
    assert figures["inject_swing_phase_deg"] == pytest.approx(0, abs=2)
    assert figures["inject_vtail_mv"] == pytest.approx(4, rel=0.01)
    assert figures["inject_vtail_phase_deg"] == pytest.approx(90, abs=1)
    assert figures["inject_vdet_mv"] == pytest.approx(3, rel=0.01)
    assert figures["inject_swing_drift_mv"] == pytest.approx(0, abs=0.1)

    # frequency falling as the swing rises
    falling = inject.measure(fm_table(30e3, 3e-3, freq_phase_deg=180, swing_tone_v=10e-3))
    assert falling["inject_slope_mhz_per_v"] == pytest.approx(-3.0, rel=0.02)


def test_second_harmonic_stays_out():
    print("100 kHz deviation beside a 60 kHz deviation at twice the tone")
    figures = inject.measure(fm_table(100e3, 3e-3, second_hz=60e3))
    assert figures["inject_freq_dev_khz"] == pytest.approx(100, rel=0.01)
    assert figures["inject_freq_second_khz"] == pytest.approx(60, rel=0.01)
    assert figures["inject_phase_deg"] == pytest.approx(0, abs=1)


def test_lock_in_amplitude_and_phase():
    print("lock-in of 2 cos(w t - 30 deg) on jittered samples with an offset and a second harmonic")
    rng = np.random.default_rng(1)
    time = np.linspace(0, 20e-6, 4000, endpoint=False) + rng.uniform(0, 0.5e-9, 4000)
    omega = 2 * math.pi * inject.TONE_HZ
    value = 5 + 2 * np.cos(omega * time - math.radians(30)) + 1.5 * np.cos(2 * omega * time)
    tone = inject.lock_in(time, value, inject.TONE_HZ)
    assert abs(tone) == pytest.approx(2, rel=1e-3)
    assert math.degrees(np.angle(tone)) == pytest.approx(-30, abs=0.1)


def test_missing_file_fails():
    print("missing waveform file")
    with pytest.raises(MeasureError):
        inject.load(CASES / "inject_missing.dat")


def test_garbled_file_fails():
    print("waveform file with a broken row")
    with pytest.raises(MeasureError):
        inject.load(CASES / "inject_garbled.dat")


def test_short_file_fails():
    print("waveform file that stops before the window")
    table = inject.load(CASES / "inject_short.dat")
    with pytest.raises(MeasureError):
        inject.measure(table)


def test_no_oscillation_fails():
    print("flat tank, then a dead VREF tone, then a NaN")
    table = fm_table(100e3, 3e-3)
    flat = dict(table, t1=np.full_like(table["time"], 1.2), t2=np.full_like(table["time"], 1.2))
    with pytest.raises(MeasureError):
        inject.measure(flat)
    with pytest.raises(MeasureError):
        inject.measure(fm_table(100e3, 0.0))
    broken = dict(table, vtail=table["vtail"].copy())
    broken["vtail"][1000] = np.nan
    with pytest.raises(MeasureError):
        inject.measure(broken)


def test_deck_has_the_tone_and_the_analog_cell():
    print("bench deck parameters and the aac_analog subcircuit")
    text = inject.analog_cell()
    assert text.lower().startswith(".subckt aac_analog")
    assert "ready_qual" not in text
    deck = (Path(inject.__file__).resolve().parents[1] / "benches" / "inject.spice").read_text()
    assert "xdut.vref" in deck and "tone_hz=" in deck and "tone_a=" in deck
