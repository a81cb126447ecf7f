#!/usr/bin/env python3
"""Datasheet plots from the sign-off runs"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import json

import numpy as np

from measure.waveform import envelope, read_table, swing
from model.sweeps import swing_at



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/aac_osc/spec",
                        help="the bench folders of a whole signoff run")
    args = parser.parse_args()
    runs = Path(args.runs)

    # plot the start-up at tt
    table = read_table(runs / "startup" / "tt" / "startup.dat", ["diff", "ready", "pd"])
    print("plotting doc/startup_tt.png")
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(table["time"] * 1e6, table["diff"], linewidth=0.2)
    axes[0].set_ylabel("V(T1) - V(T2) (V)")
    axes[1].plot(table["time"] * 1e6, table["pd"], label="PD")
    axes[1].plot(table["time"] * 1e6, table["ready"], label="READY")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="center right")
    figure.suptitle("Start-up from power-down release, tt, Q = 10 (schematic, extracted aac_detect)")
    figure.tight_layout()
    figure.savefig("doc/startup_tt.png", dpi=90)

    # plot the step envelopes at every corner
    print("plotting doc/step_envelope.png")
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for corner, q in (("tt", 10), ("slow_cold", 10), ("fast_hot", 10), ("slow_cold", 20)):
        folder = corner if q == 10 else f"{corner}_tank_q_{q}"
        table = read_table(runs / "step" / folder / "step.dat", ["diff", "iset"])
        peak_time, peak_height = envelope(table["time"], table["diff"])
        axis.plot(peak_time * 1e6, peak_height, label=f"{corner}, Q = {q}")
    axis.set_xlim(0.8, 3.0)
    axis.set_ylim(0.7, 0.95)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("envelope (V)")
    axis.legend(fontsize=8)
    axis.set_title("Envelope after ISET steps of +10% at 1 us and back at 2 us\n(schematic, extracted aac_detect)", fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/step_envelope.png", dpi=90)

    # plot swing against tank Q, model curve and transistor points at tt
    print("plotting doc/swing_vs_q.png")
    record = json.loads((runs / "model" / "tt" / "model.json").read_text())
    tanks = np.linspace(4, 30, 53)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(tanks, [swing_at(record, q, 0.0)["swing_v"] for q in tanks], label="model")
    points = {}
    for q in (6, 10, 20):
        table = read_table(runs / "qsweep" / "tt" / f"q{q}.dat", ["diff"])
        points[q] = swing(table["time"], table["diff"])
    axis.plot(list(points), list(points.values()), "o", label="transistors (qsweep)")
    axis.set_xlabel("tank Q")
    axis.set_ylabel("swing (V peak)")
    axis.set_ylim(0.7, 0.9)
    axis.legend(fontsize=8)
    axis.set_title("Swing against tank Q at tt (model; transistors: schematic, extracted aac_detect)", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/swing_vs_q.png", dpi=90)

    # plot the phase-noise estimate and its parts at tt, and the totals at the other corners
    print("plotting doc/phase_noise.png")
    offsets = record["phase_noise"]["offsets"]
    hertz = [offsets[label]["offset_hz"] for label in offsets]
    figure, axis = plt.subplots(figsize=(7, 3.5))
    for key, label, style in (("total_dbc", "total, tt", "o-"), ("thermal_dbc", "thermal, tt (Leeson, F from .noise)", "s--"),
                              ("loop_dbc", "amplitude loop, tt (FM)", "^--")):
        axis.semilogx(hertz, [offsets[name][key] for name in offsets], style, label=label)
    for corner in ("slow_cold", "fast_hot"):
        other = json.loads((runs / "model" / corner / "model.json").read_text())["phase_noise"]["offsets"]
        axis.semilogx(hertz, [other[name]["total_dbc"] for name in other], ".:", label=f"total, {corner}")
    axis.axhline(-112, color="gray", linestyle=":", label="-112 dBc/Hz at 100 kHz (stretch)")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.legend(fontsize=8)
    axis.set_title("Phase noise, Q = 10, estimate from .noise (model; schematic blocks, extracted aac_detect)", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/phase_noise.png", dpi=90)


if __name__ == "__main__":
    main()
