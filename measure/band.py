"""Band select coverage from the bank's AC response"""

import math
import sys

import numpy as np

from model import bench
from model.aac_model import ModelError

CODES = 32
LOW_HZ = 200e6
HIGH_HZ = 550e6

# Capacitance of the rest of the macro across T1 and T2 (pair, detector, tank check and
# wires), from the 257.2 MHz of the 120 nH tank at tt with 2.91 pF floating and 0.3 pF
# of board per pin, taken equal at every corner
MACRO_F = 0.128e-12

# board and package
BOARD_F = 0.3e-12 / 2
BOND_H = 2 * 2e-9
PAD_F = 1e-12 / 2

# bank at code 0 at tt, from this bench
BANK_OFF_F = 0.162e-12

# Reference tanks: differential inductance and total capacitance at code 0 at tt. Each
# floating capacitor is the total less the board, the macro and the bank at code 0 at tt,
# and stays fixed over the corners as a board part does.
TANKS = [(120e-9, 3.1e-12), (91e-9, 2.2e-12), (49e-9, 2.2e-12), (32e-9, 2.2e-12)]


def say(text):
    print(f"band: {text}", flush=True)


def bank_table(log):
    """Differential capacitance (F) and Q of the bank at 200 and 550 MHz for every code."""
    _, groups = bench.split(bench.figures(log), "band_code")
    if [int(group["band_code"]) for group in groups] != list(range(CODES)):
        raise ModelError(f"band: codes {[group['band_code'] for group in groups][:8]}..., expected 0 to {CODES - 1}")
    names = ["band_c_low_ff", "band_q_low", "band_c_high_ff", "band_q_high"]
    rows = np.array([bench.need(group, names, f"band code {int(group['band_code'])}") for group in groups])
    if np.any(rows[:, 0] <= 0) or np.any(rows[:, 2] <= 0):
        raise ModelError("band: a capacitance is not positive")
    return {"c_low": rows[:, 0] * 1e-15, "q_low": rows[:, 1], "c_high": rows[:, 2] * 1e-15, "q_high": rows[:, 3]}


def bank_at(table, code, hertz):
    """Bank capacitance at one code, linear in frequency between the two AC points."""
    share = (hertz - LOW_HZ) / (HIGH_HZ - LOW_HZ)
    return table["c_low"][code] + share * (table["c_high"][code] - table["c_low"][code])


def floating(total):
    """Floating capacitor that gives a tank its total at code 0 at tt, bare."""
    value = total - BOARD_F - MACRO_F - BANK_OFF_F
    if value <= 0:
        raise ModelError(f"band: no room for a floating capacitor in {total * 1e12:.3g} pF")
    return value


def resonance(inductance, board_side, chip_side, package):
    """Lowest resonance (Hz) of the tank, bare or behind the bond wires and pads.

    chip_side(f) is the capacitance at the macro's pins. Bare, the tank sees it
    directly. With the package, the tank and its board-side capacitance drive the
    chip side through the bond wires, and the loop reactance crosses zero at the
    tank's mode, far below the bond wires' own mode.
    """
    def reactance(hertz):
        omega = 2 * math.pi * hertz
        if not package:
            return omega * (board_side + chip_side(hertz)) - 1 / (omega * inductance)
        tank = 1 / (1 / (omega * inductance) - omega * board_side)
        return tank + omega * BOND_H - 1 / (omega * (chip_side(hertz) + PAD_F))

    # stay below the board side's own resonance, where the tank's reactance turns over
    low, high = 50e6, 1.5e9
    if package:
        high = min(high, (1 - 1e-9) / (2 * math.pi * math.sqrt(inductance * board_side)))
    if reactance(low) >= 0 or reactance(high) <= 0:
        raise ModelError(f"band: no tank resonance between {low * 1e-6:g} and {high * 1e-6:.4g} MHz")

    # bisect on the sign of the loop reactance
    for _ in range(200):
        middle = math.sqrt(low * high)
        if reactance(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def frequencies(table, package):
    """Frequency of each reference tank at every code, lowest tank first."""
    result = []
    for inductance, total in TANKS:
        board_side = floating(total) + BOARD_F
        if package:
            board_side -= PAD_F
        result.append([resonance(inductance, board_side,
                                 lambda hertz, code=code: MACRO_F + bank_at(table, code, hertz), package)
                       for code in range(CODES)])
    return np.array(result)


def coverage(freq):
    """Coverage, overlap and step figures of the tanks' frequency against code."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 2 or freq.shape[1] < 2 or not np.all(np.isfinite(freq)):
        raise ModelError("band: frequencies missing or not finite")
    steps = -np.diff(freq, axis=1) / freq[:, :-1] * 100

    # codes of each upper tank that fall inside the tank below it
    overlaps = []
    for lower, upper in zip(freq[:-1], freq[1:]):
        inside = (upper <= lower.max()) & (upper >= lower.min())
        overlaps.append(int(np.count_nonzero(inside)))

    # gaps between a tank's highest and the next tank's lowest frequency
    gaps = [max(0.0, upper.min() - lower.max()) for lower, upper in zip(freq[:-1], freq[1:])]
    return {
        "low_mhz": float(freq.min()) * 1e-6,
        "high_mhz": float(freq.max()) * 1e-6,
        "overlap_codes": min(overlaps) if overlaps else 0,
        "gap_mhz": max(gaps) * 1e-6 if gaps else 0.0,
        "step_max_pct": float(steps.max()),
        "step_min_pct": float(steps.min()),
    }


def main():
    env = bench.corner()
    say(f"corner {env['name']}, {env['vdd']} V, {env['temp']} C")
    log = bench.simulate("band", bench.compose("band.spice", {}, env), env)
    table = bank_table(log)

    figures = {
        "bank_c_on_pf": table["c_low"][CODES - 1] * 1e12,
        "bank_c_off_pf": table["c_low"][0] * 1e12,
        "bank_q_on_550": table["q_high"][CODES - 1],
        "bank_q_on_200": table["q_low"][CODES - 1],
    }
    for name, package in (("bare", False), ("package", True)):
        freq = frequencies(table, package)
        for key, value in coverage(freq).items():
            figures[f"band_{name}_{key}"] = value
        for number, row in enumerate(freq):
            figures[f"tank{number + 1}_{name}_top_mhz"] = row[0] * 1e-6
            figures[f"tank{number + 1}_{name}_bottom_mhz"] = row[-1] * 1e-6
    bench.print_figures(figures)


if __name__ == "__main__":
    bench.run(main, "band")
