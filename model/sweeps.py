"""Model swing against tank Q and ISET"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from model import aac_model as model
from model.aac_model import ModelError

CORNERS = ["tt", "slow_cold", "fast_hot"]
TANK_Q = [4, 6, 8, 10, 15, 20, 25, 30]
ISET_SHARE = [-0.2, -0.1, 0.0, 0.1, 0.2]


def load(folders, corner):
    """Block results of the model bench at a corner, from the first folder that holds them."""
    for folder in folders:
        path = Path(folder) / "spec" / "model" / corner / "model.json"
        if path.is_file():
            try:
                return json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise ModelError(f"{path}: {error}") from None
    raise ModelError(f"no block results at {corner} in {', '.join(folders)}")


def tail_gate_for(record, current_ma):
    """Tail gate for a current with swing, from the zero-swing curve shifted to the Q = 10 grid point."""
    core, state = record["core"], record["state"]
    dc_vtail = np.array(core["dc_vtail_v"])
    dc_tail = np.array(core["dc_tail_ma"])
    grid_current = model.interpolate(state["vtail0_v"], core["vtail_v"], core["supply_ma"], "supply")
    shift = state["vtail0_v"] - model.interpolate(grid_current, dc_tail, dc_vtail, "tail gate")
    vtail = model.interpolate(current_ma, dc_tail, dc_vtail, "tail gate") + shift
    return vtail, model.local_slope(vtail - shift, dc_vtail, dc_tail, "tail current")


def swing_at(record, q, iset_share):
    """Regulated swing at a tank Q and an ISET error, from the Q = 10 block results.

    The setting level VREF - REPS scales with ISET, which moves S0 along the
    detector's VDET - REPS. A switched pair gives S proportional to I R_p, so the
    tail current for S0 scales as 10 / Q from the Q = 10 grid, and dS/dI is S / I.
    The amplifier needs (V_TAIL - V_TAIL,10) / A more input than at Q = 10.
    """
    detect, amp, state, core = record["detect"], record["amp"], record["state"], record["core"]
    setting = np.array(detect["setting_v"])
    rectified = np.array(detect["error_v"]) + setting
    s0, slope = model.invert_detector(detect["amplitude_v"], rectified - (1 + iset_share) * setting)

    # tail current and gate for S0 in this tank
    rp = model.tank_resistance(q)
    current_10 = model.interpolate(s0, core["swing_v"], core["supply_ma"], "supply against swing")
    current = current_10 * record["tank_q"] / q
    vtail, tail_gm = tail_gate_for(record, current)
    envelope_gain = s0 / current * tail_gm

    # loop error at that gate
    input_error = amp["input_error_v"] + (vtail - state["vtail0_v"]) / amp["gain"]
    swing = model.regulated_swing(s0, slope, amp["gain"], input_error, envelope_gain)
    starts = model.growth_rate(core["gm_park_s"], rp) > 0
    return {"q": q, "iset_pct": 100 * iset_share, "rp_ohm": rp, "tail_ma": current,
            "vtail_v": vtail, "s0_v": s0, "swing_v": swing, "starts": starts}


def row(point, reference):
    if point is None:
        return None
    deviation = 100 * (point["swing_v"] / reference - 1)
    start = "yes" if point["starts"] else "no"
    return (f"| {point['q']:g} | {point['iset_pct']:+.0f} | {point['rp_ohm']:.0f} | {point['tail_ma']:.3f} "
            f"| {point['vtail_v']:.3f} | {point['swing_v']:.4f} | {deviation:+.2f} | {start} |")


def table(record, points):
    print("| Q | ISET % | R_p (ohm) | tail (mA) | VTAIL (V) | swing (V) | from Q = 10 (%) | starts |")
    print("|---|---|---|---|---|---|---|---|")
    reference = swing_at(record, record["tank_q"], 0.0)["swing_v"]
    for q, share in points:
        try:
            print(row(swing_at(record, q, share), reference), flush=True)
        except ModelError as error:
            print(f"| {q:g} | {100 * share:+.0f} | out of the block results: {error} ||||||", flush=True)


def main():
    folders = sys.argv[1:] or ["build/model-sweeps"]
    for corner in CORNERS:
        record = load(folders, corner)
        print(f"\n### {corner}, {record['vdd']} V, {record['temp']:g} C\n")
        print(f"Bench model swing {record['state']['swing_v']:.4f} V, transistors "
              f"{record['state']['transistor_swing_v']:.4f} V.\n")
        table(record, [(q, 0.0) for q in TANK_Q])
        print()
        table(record, [(record["tank_q"], share) for share in ISET_SHARE])


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model sweeps: error: {error}", file=sys.stderr)
        sys.exit(1)
