"""aac_osc model loop bench"""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import aac_model as model
from model import bench
from model.aac_model import ModelError

CROSSOVER_Q = 10
MARGIN_Q = 20
DC_HZ = 10
CAPACITANCE_HZ = 10e3
MIRROR_POINT_HZ = 1e6
COMPENSATION_POINT_HZ = 5e6
FILTER_POINT_HZ = 20e6
SWEEP_HZ = (1, 1e9)
SWEEP_POINTS = 4001
GRID_POINTS = 6
MIN_SWING_V = 0.3
DETECT_LEVELS_V = [0.7, 0.8, 0.9]

# grid start against park, because a Q = 20 tank regulates near the park level
GRID_SHIFT_V = {CROSSOVER_Q: 0.0, MARGIN_Q: -0.075}


def say(text):
    print(f"model_loop: {text}", flush=True)


def ac_points(log):
    """Output impedance, transconductance and filter response at each AC point of the amp bench."""
    _, groups = bench.split(bench.figures(log), "ac_point_hz")
    points = {}
    for group in groups:
        names = ["ac_zout_re", "ac_zout_im", "ac_gm_re", "ac_gm_im", "ac_filter_re", "ac_filter_im"]
        zr, zi, gr, gi, fr, fi = bench.need(group, names, f"amplifier at {group['ac_point_hz']:g} Hz")
        points[group["ac_point_hz"]] = {"zout": complex(zr, zi), "gm": complex(gr, gi),
                                        "filter": complex(fr, fi)}
    missing = [hz for hz in (DC_HZ, CAPACITANCE_HZ, MIRROR_POINT_HZ, COMPENSATION_POINT_HZ, FILTER_POINT_HZ) if hz not in points]
    if missing:
        raise ModelError(f"amplifier: no AC point at {', '.join(f'{hz:g}' for hz in missing)} Hz")
    for point in points.values():
        if point["zout"] == 0 or point["gm"] == 0 or point["filter"] == 0:
            raise ModelError("amplifier: zero AC response")
    return points


def amp_parameters(points):
    """gm, output resistance, load and compensation capacitors, zero and mirror pole."""
    conductance = (1 / points[DC_HZ]["zout"]).real
    capacitance = (1 / points[CAPACITANCE_HZ]["zout"]).imag / (2 * math.pi * CAPACITANCE_HZ)
    if conductance <= 0 or capacitance <= 0:
        raise ModelError("amplifier: output conductance or capacitance not positive")
    c_comp, tau = model.compensation(2 * math.pi * COMPENSATION_POINT_HZ,
                                     1 / points[COMPENSATION_POINT_HZ]["zout"], conductance, capacitance)

    # The pair's current lags more than one doublet above a few MHz, so the mirror pole
    # is taken near the crossovers, where the margin is judged.
    ratio = points[MIRROR_POINT_HZ]["gm"] / points[DC_HZ]["gm"]
    omega_mirror = model.mirror_pole(2 * math.pi * MIRROR_POINT_HZ, ratio)
    return {"gm_s": abs(points[DC_HZ]["gm"]), "r_out": 1 / conductance,
            "c_load_f": capacitance - c_comp, "c_comp_f": c_comp, "tau_zero_s": tau,
            "omega_mirror": omega_mirror}


def filter_terms(points):
    response = points[FILTER_POINT_HZ]["filter"] / points[DC_HZ]["filter"]
    return model.ladder_terms(2 * math.pi * FILTER_POINT_HZ, response)


def core_grid(log):
    """Park level, then tail gate, swing and common mode at each grid point."""
    head, groups = bench.split(bench.figures(log), "grid_offset")
    park = bench.need(head, ["park_level"], "core")[0]
    if len(groups) != GRID_POINTS:
        raise ModelError(f"core: {len(groups)} grid points, expected {GRID_POINTS}")
    rows = [bench.need(group, ["grid_vtail_v", "grid_swing_v", "grid_vcm_v"], "core") for group in groups]
    vtail, swing, vcm = (list(column) for column in zip(*rows))

    # keep the oscillating points, where the swing rises with the tail gate
    keep = [i for i in range(len(swing)) if swing[i] >= MIN_SWING_V]
    if len(keep) < 3 or any(swing[j] <= swing[i] for i, j in zip(keep, keep[1:])):
        raise ModelError(f"core: swing does not rise through the grid ({', '.join(f'{s:.3g}' for s in swing)} V)")
    return {"park_v": park, "vtail_v": [vtail[i] for i in keep], "swing_v": [swing[i] for i in keep],
            "vcm_v": [vcm[i] for i in keep]}


def blocks(q, env):
    """Core, detector and amplifier runs at tank Q of q."""
    tag = f"q{q}"
    params = {"tank_q": q, "grid_shift": GRID_SHIFT_V[q]}
    log = bench.simulate(f"core_{tag}", bench.compose("model_loop_core.spice", params, env), env)
    core = core_grid(log)
    vcm_at, vcm_slope = bench.common_mode_line(core)

    # detector about the core's common mode, near the regulated swing only
    params = {"tank_q": q, "vcm_at_amp": vcm_at, "vcm_slope": vcm_slope}
    deck = bench.set_list(bench.compose("model_detect.spice", params, env), "level", DETECT_LEVELS_V)
    log = bench.simulate(f"detect_{tag}", deck, env)
    detect = bench.detect_results(log, len(DETECT_LEVELS_V))
    _, groups = bench.split(bench.figures(log), "detect_amp")
    v90 = [bench.need(group, ["detect_v90_v"], "detector")[0] for group in groups]
    s0, slope = model.invert_detector(detect["amplitude_v"], detect["error_v"])
    vtail0, envelope_gain = bench.operating_point(core, s0)

    # amplifier and filter at the loop's levels
    params = {"tank_q": q, "vtail_level": vtail0,
              "vref_level": model.interpolate(s0, detect["amplitude_v"], detect["vref_v"], "VREF"),
              "v90_level": model.interpolate(s0, detect["amplitude_v"], v90, "V90")}
    log = bench.simulate(f"amp_{tag}", bench.compose("model_amp.spice", params, env), env)
    amp = bench.amp_results(log)
    points = ac_points(log)
    return {"s0_v": s0, "detector_slope": slope, "vtail0_v": vtail0, "envelope_gain": envelope_gain,
            "amp": amp, "points": points}


def loop_figures(q, found):
    """Model loop gain at tank Q of q, its crossover and phase margin."""
    amp = amp_parameters(found["points"])
    b1, b2 = filter_terms(found["points"])
    omega_envelope = model.envelope_pole(model.tank_resistance(q))
    frequency = np.geomspace(*SWEEP_HZ, SWEEP_POINTS)
    s = 2j * math.pi * frequency
    gain = model.amp_response(s, amp["gm_s"], amp["r_out"], amp["c_load_f"], amp["c_comp_f"],
                              amp["tau_zero_s"], amp["omega_mirror"])
    loop = model.loop_response(s, gain, found["envelope_gain"], omega_envelope,
                               found["detector_slope"], b1, b2)
    crossing, margin = model.crossover_margin(frequency, loop)

    # amplifier model against the amplifier's own unity-gain frequency
    unity, _ = model.crossover_margin(frequency, gain)
    integrator = model.crossover(found["amp"]["gm_s"], found["amp"]["cout_f"],
                                 found["detector_slope"], found["envelope_gain"])
    low_pole, high_pole = model.ladder_poles(b1, b2)
    mhz = 1e-6 / (2 * math.pi)
    tag = f"q{q}"
    return {
        f"model_crossover_{tag}_mhz": crossing * 1e-6,
        f"model_phase_margin_{tag}_deg": margin,
        f"model_integrator_crossover_{tag}_mhz": integrator * mhz,
        f"loop_dc_gain_{tag}_db": 20 * math.log10(abs(loop[0])),
        f"envelope_gain_{tag}_v_per_v": found["envelope_gain"],
        f"detector_slope_{tag}_v_per_v": found["detector_slope"],
        f"envelope_pole_{tag}_mhz": omega_envelope * mhz,
        f"amp_gm_{tag}_us": amp["gm_s"] * 1e6,
        f"amp_c_comp_{tag}_pf": amp["c_comp_f"] * 1e12,
        f"amp_c_load_{tag}_pf": amp["c_load_f"] * 1e12,
        f"amp_zero_{tag}_mhz": mhz / amp["tau_zero_s"],
        f"amp_mirror_pole_{tag}_mhz": amp["omega_mirror"] * mhz,
        f"amp_unity_model_{tag}_mhz": unity * 1e-6,
        f"amp_unity_measured_{tag}_mhz": found["amp"]["unity_hz"] * 1e-6,
        f"filter_low_pole_{tag}_mhz": low_pole * mhz,
        f"filter_high_pole_{tag}_mhz": high_pole * mhz,
    }


def main():
    env = bench.corner()
    say(f"corner {env['name']}, {env['vdd']} V, {env['temp']} C")
    # run the two tanks' block chains side by side, one ngspice thread each
    say(f"tank Q {CROSSOVER_Q} and {MARGIN_Q}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip((CROSSOVER_Q, MARGIN_Q), pool.map(lambda q: blocks(q, env), (CROSSOVER_Q, MARGIN_Q))))
    values = {}
    for q in (CROSSOVER_Q, MARGIN_Q):
        values.update(loop_figures(q, found[q]))
    bench.print_figures(values)


if __name__ == "__main__":
    bench.run(main, "model_loop")
