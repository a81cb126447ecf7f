"""Tone injection at VREF"""

import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, crossings, envelope, read_table
from model import bench
from model.aac_model import ModelError

ROOT = Path(__file__).resolve().parent.parent
TANK_Q = 10
TONE_HZ = 100e3
TONE_A = 80e-9
SETTLE_S = 3e-6
TONE_PERIODS = 2
COLUMNS = ["t1", "t2", "vref", "vdet", "vtail"]
MIN_CYCLES_PER_PERIOD = 100
MIN_TONE_V = 0.2e-3


def say(text):
    print(f"inject: {text}", flush=True)


def whole_cycles(time, diff, start, stop):
    """Rising zero crossings of diff from start to stop, bounding whole cycles."""
    edges = crossings(time, diff, 0.0, +1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole cycles between {start * 1e6:g} and {stop * 1e6:g} us")
    return edges


def cycle_frequency(edges):
    """Frequency of each cycle, placed at its middle."""
    period = np.diff(edges)
    return (edges[:-1] + edges[1:]) / 2, 1 / period


def cycle_means(time, value, edges):
    """Average of value over each cycle, which removes the 2f ripple."""
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    return np.diff(np.interp(edges, time, area)) / np.diff(edges)


def lock_in(time, value, hz):
    """Complex peak amplitude A of the tone, value = Re(A exp(j 2 pi hz t)).

    The fit carries an offset and no drift term, because over whole periods a
    drift term would pick up the tone's harmonics (the frequency has a strong
    one) and pass them to the tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 3 or not np.all(np.isfinite(value)):
        raise MeasureError("too few or non-finite samples for the lock-in")
    if (time[-1] - time[0]) * hz < 0.999:
        raise MeasureError("lock-in window shorter than one period of the tone")
    omega = 2 * math.pi * hz
    basis = np.column_stack([np.ones_like(time), np.cos(omega * time), np.sin(omega * time)])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(coefficients[1], -coefficients[2])


def phase_deg(tone, reference):
    return math.degrees(cmath.phase(tone / reference))


def signed_ratio(tone, reference):
    """|tone| / |reference|, negative when the tone is more than 90 degrees off the reference."""
    return abs(tone) / abs(reference) * math.copysign(1.0, (tone / reference).real)


def measure(table, hz=TONE_HZ, start=SETTLE_S, periods=TONE_PERIODS):
    """Tone figures over whole periods of the tone after start."""
    time = table["time"]
    for name in ["time"] + COLUMNS:
        if not np.all(np.isfinite(table[name])):
            raise MeasureError(f"non-finite value in {name}")
    stop = start + periods / hz
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"waveform spans {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                           f"need {start * 1e6:g} to {stop * 1e6:g} us")

    # find whole cycles of the tank inside the window
    diff = table["t1"] - table["t2"]
    edges = whole_cycles(time, diff, start, stop)
    if len(edges) - 1 < MIN_CYCLES_PER_PERIOD * periods:
        raise MeasureError(f"{len(edges) - 1} whole cycles, need {MIN_CYCLES_PER_PERIOD * periods}")
    middle, freq = cycle_frequency(edges)

    # lock in on each signal, averaged over every cycle
    tones = {"freq": lock_in(middle, freq, hz), "freq_second": lock_in(middle, freq, 2 * hz)}
    for name in ["vref", "vdet", "vtail"]:
        tones[name] = lock_in(middle, cycle_means(time, table[name], edges), hz)
    if abs(tones["vref"]) < MIN_TONE_V:
        raise MeasureError(f"VREF tone is {abs(tones['vref']) * 1e3:.3g} mV, below {MIN_TONE_V * 1e3:g} mV")

    # measure the swing from the half-cycle peaks, and its drift between the first and last tone period
    peak_time, peak_height = envelope(time, diff)
    inside = (peak_time >= edges[0]) & (peak_time <= edges[-1])
    if np.count_nonzero(inside) < 2 * MIN_CYCLES_PER_PERIOD * periods:
        raise MeasureError(f"{np.count_nonzero(inside)} half-cycle peaks in the window")
    peak_time, peak_height = peak_time[inside], peak_height[inside]
    tones["swing"] = lock_in(peak_time, peak_height, hz)
    first = peak_time < start + 1 / hz
    last = peak_time >= stop - 1 / hz

    figures = {
        "inject_vref_mv": abs(tones["vref"]) * 1e3,
        "inject_freq_dev_khz": abs(tones["freq"]) * 1e-3,
        "inject_ratio_mhz_per_v": signed_ratio(tones["freq"], tones["vref"]) * 1e-6,
        "inject_phase_deg": phase_deg(tones["freq"], tones["vref"]),
        "inject_freq_second_khz": abs(tones["freq_second"]) * 1e-3,
        "inject_slope_mhz_per_v": signed_ratio(tones["freq"], tones["swing"]) * 1e-6,
        "inject_vtail_mv": abs(tones["vtail"]) * 1e3,
        "inject_vtail_phase_deg": phase_deg(tones["vtail"], tones["vref"]),
        "inject_vdet_mv": abs(tones["vdet"]) * 1e3,
        "inject_swing_tone_mv": abs(tones["swing"]) * 1e3,
        "inject_swing_phase_deg": phase_deg(tones["swing"], tones["vref"]),
        "inject_mean_freq_mhz": (len(edges) - 1) / (edges[-1] - edges[0]) * 1e-6,
        "inject_swing_v": float(peak_height.mean()),
        "inject_swing_drift_mv": float(peak_height[last].mean() - peak_height[first].mean()) * 1e3,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def load(path):
    return read_table(path, COLUMNS)


def analog_cell():
    """The aac_analog subcircuit alone, without aac_osc and its logic."""
    text = (ROOT / "netlist" / "aac_osc.spice").read_text()
    match = re.search(r"^\.subckt aac_analog\b.*?^\.ends aac_analog\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError("netlist/aac_osc.spice has no aac_analog subcircuit")
    return match.group(0)


def main():
    env = bench.corner()
    say(f"corner {env['name']}, {env['vdd']} V, {env['temp']} C, tank Q {TANK_Q}, "
        f"{TONE_A * 1e9:g} nA at {TONE_HZ * 1e-3:g} kHz into VREF")

    # run the whole circuit with the tone
    params = {"tank_q": TANK_Q, "tone_hz": TONE_HZ, "tone_a": TONE_A}
    deck = bench.compose("inject.spice", params, env, analog_cell())
    bench.simulate("inject", deck, env)

    # report the tone figures over the window
    say(f"lock-in over {TONE_PERIODS} tone periods after {SETTLE_S * 1e6:g} us")
    for name, value in measure(load(env["dir"] / "inject" / "inject.dat")).items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ModelError, OSError, ValueError) as error:
        print(f"inject: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
