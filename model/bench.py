"""aac_osc model bench"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError, envelope, read_table
from model import aac_model as model
from model import pnoise
from model.aac_model import ModelError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TANK_Q = 10
GRID_POINTS = 11
DETECT_POINTS = 7
START_SHARE = 0.05
GROWTH_SHARE = 0.3
SETTLED_SHARE = 0.9
SLOPE_STEP_V = 0.05

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"^\s*Error:|simulation\(s\) aborted|Simulation interrupted")



def say(text):
    print(f"model: {text}", flush=True)


def corner():
    """Corner and files that signoff hands to a command bench."""
    keys = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def set_params(text, values):
    """Rewrite name=value on the deck's .param lines."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.])({re.escape(name)}\s*=\s*)([^\s]+)", re.IGNORECASE)
        hits = 0
        for i, line in enumerate(lines):
            if line.lstrip().lower().startswith(".param"):
                lines[i], count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", line, count=1)
                hits += count
        if hits != 1:
            raise ModelError(f"deck has {hits} .param entries for {name}")
    return "\n".join(lines) + "\n"


def set_list(text, name, values):
    """Rewrite the values of the deck's one foreach NAME loop."""
    pattern = re.compile(rf"^([ \t]*foreach[ \t]+{re.escape(name)}[ \t]+).*$", re.IGNORECASE | re.MULTILINE)
    text, count = pattern.subn(lambda match: match.group(1) + " ".join(f"{value:g}" for value in values), text)
    if count != 1 or not values:
        raise ModelError(f"deck has {count} foreach loops over {name}, or no values")
    return text


def compose(deck, params, env, cells=""):
    """Run deck: title, corner header, cells, tank, then the bench without its own models."""
    lines = (BENCHES / deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError(f"{deck}: no title line")
    body = [line for line in lines[1:] if not re.match(r"\s*\.(lib|include)\b", line, re.IGNORECASE)]
    text = set_params("\n".join(body), {"vdd": env["vdd"], **params})
    parts = [lines[0], f".include {env['header']}", f".include {env['netlist']}", cells,
             f".include {BENCHES / 'tank.spice'}", text]
    return "\n".join(parts)


def simulate(name, text, env, links=()):
    """Run one deck in its own folder and return its log."""
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    for target, link in links:
        path = folder / link
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(target)
    say(f"running {name}")
    # keep ngspice's notes apart, because they can land inside a printed line
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes)
    output = (folder / "run.log").read_text(errors="replace")
    errors = (folder / "run.err").read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exit {result.returncode}, see {folder / 'run.log'}")
    for line in (output + "\n" + errors).splitlines():
        if FAILURE.search(line):
            raise ModelError(f"{name}: {line.strip()}")
    return output


def figures(log):
    """Every 'name = number' line, in order."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1).lower(), float(match.group(2))))
    return found


def split(found, marker):
    """Figures before the first marker, then one dict for each marker."""
    head, groups = {}, []
    for name, value in found:
        if name == marker:
            groups.append({marker: value})
        elif groups:
            groups[-1][name] = value
        else:
            head[name] = value
    return head, groups


def need(group, names, where):
    missing = [name for name in names if name not in group]
    if missing:
        raise ModelError(f"{where}: no {', '.join(missing)}")
    values = [group[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{where}: non-finite value")
    return values


# Block results

def core_results(log, folder):
    """Park level, pair gm, and swing, common mode, supply and noise against the tail gate."""
    head, groups = split(figures(log), "grid_offset")
    park, gm_park, gm2_park, tail_park = need(
        head, ["park_v", "gm_park_s", "gm2_park_s", "tail_park_ma"], "core op")
    if abs(gm_park - gm2_park) > 0.05 * abs(gm_park):
        raise ModelError(f"core: pair unbalanced at park, gm {gm_park:.3g} and {gm2_park:.3g} S")
    if len(groups) != 2 * GRID_POINTS:
        raise ModelError(f"core: {len(groups)} grid points, expected {2 * GRID_POINTS}")
    small, large = groups[:GRID_POINTS], groups[GRID_POINTS:]
    offsets = [group["grid_offset"] for group in large]
    if offsets != [group["grid_offset"] for group in small]:
        raise ModelError("core: the two grids differ")

    # zero-swing gm, then the settled oscillation
    gm = [need(group, ["grid_gm_s"], "core op")[0] for group in small]
    swing, vcm, supply = zip(*[need(group, ["grid_swing_v", "grid_vcm_v", "grid_tail_ma"], "core tran")
                               for group in large])
    try:
        tail = read_table(folder / "tail_dc.dat", ["tail_ma"], scale="v-sweep")
    except MeasureError as error:
        raise ModelError(f"core: {error}") from None
    return {
        "park_v": park, "gm_park_s": gm_park, "gm2_park_s": gm2_park, "tail_park_ma": tail_park,
        "vtail_v": [park + offset for offset in offsets], "swing_v": list(swing),
        "vcm_v": list(vcm), "supply_ma": list(supply), "gm_s": gm,
        "dc_vtail_v": tail["v-sweep"].tolist(), "dc_tail_ma": tail["tail_ma"].tolist(),
    }


def detect_results(log, count=DETECT_POINTS):
    _, groups = split(figures(log), "detect_amp")
    if len(groups) != count:
        raise ModelError(f"detector: {len(groups)} amplitudes, expected {count}")
    rows = [need(group, ["detect_drive_v", "detect_error_v", "detect_setting_v", "detect_vref_v"],
                 "detector") for group in groups]
    drive, error, setting, vref = (list(column) for column in zip(*rows))
    return {"amplitude_v": drive, "error_v": error, "setting_v": setting, "vref_v": vref}


def amp_results(log):
    head, _ = split(figures(log), "none")
    error, gain, gm, unity, cout = need(
        head, ["amp_input_error_v", "amp_gain", "amp_gm_s", "amp_unity_hz", "amp_cout_f"], "amplifier")
    if gain <= 1 or gm <= 0 or cout <= 0:
        raise ModelError("amplifier: gain, gm or output capacitance out of range")
    noise = need(head, ["amp_input_noise_10k_v", "amp_input_noise_v", "amp_input_noise_1m_v",
                        "amp_noise_points", "amp_noise_last_hz"], "amplifier noise")
    if noise[3] != 3 or abs(noise[4] - 1e6) > 1 or min(noise[:3]) <= 0:
        raise ModelError("amplifier noise: not three positive points at 10 kHz, 100 kHz and 1 MHz")
    return {"input_error_v": error, "gain": gain, "gm_s": gm, "unity_hz": unity, "cout_f": cout,
            "input_noise_v": dict(zip(pnoise.OFFSETS_HZ, noise[:3]))}


# Model from the block results

def common_mode_line(core):
    """Core common mode against swing, as a straight line through 0.8 V."""
    swing = np.array(core["swing_v"])
    vcm = np.array(core["vcm_v"])
    inside = (swing > 0.45) & (swing < 1.2)
    if np.count_nonzero(inside) < 2:
        raise ModelError("core: fewer than 2 grid points between 0.45 and 1.2 V of swing")
    slope, intercept = np.polyfit(swing[inside], vcm[inside], 1)
    return float(intercept + slope * 0.8), float(slope)


def operating_point(core, s0):
    """Tail gate that gives S0 with the tank, and the envelope gain dS/dV_TAIL there."""
    vtail = core["vtail_v"]
    swing = core["swing_v"]
    vtail0 = model.interpolate(s0, swing, vtail, "tail gate against swing")
    return vtail0, model.local_slope(vtail0, vtail, swing, "swing against tail gate")


def steady_state(core, detect, amp, env):
    rp = model.tank_resistance(TANK_Q)
    s0, slope = model.invert_detector(detect["amplitude_v"], detect["error_v"])
    vtail0, envelope_gain = operating_point(core, s0)
    swing = model.regulated_swing(s0, slope, amp["gain"], amp["input_error_v"], envelope_gain)
    return {
        "rp_ohm": rp, "s0_v": s0, "detector_slope": slope, "vtail0_v": vtail0,
        "envelope_gain": envelope_gain, "swing_v": swing,
        "loop_gain": model.loop_gain(amp["gain"], slope, envelope_gain),
        "crossover_rad_s": model.crossover(amp["gm_s"], amp["cout_f"], slope, envelope_gain),
    }


def pnoise_run(name, level, env):
    """Blocks on the tank at one tail gate: the last periods' state, swing and period."""
    deck = compose("model_pnoise.spice", {"tank_q": TANK_Q, "vtail_level": level}, env)
    simulate(name, deck, env)
    table = pnoise.state(env["dir"] / name / "state.dat")
    diff = table["t1"] - table["t2"]
    times, _ = pnoise.instants(table["time"], diff)
    window = table["time"] >= times[0]
    return {"deck": deck, "table": table, "times": times, "level_v": level,
            "swing_v": float(np.ptp(diff[window])) / 2,
            "period_s": pnoise.period(table["time"], diff)}


def phase_noise(core, amp, state, env):
    """Thermal term from .noise at frozen states through one period, and the amplitude loop's term."""
    temperature = env["temp"] + 273.15

    # blocks on the tank at the model's tail gate, then at the gate that gives the whole circuit's
    # swing, because the detector and the check load the tank there, and a step either side of it
    target = state["transistor_swing_v"]
    gain = state["envelope_gain"]
    probe = pnoise_run("pnoise_probe", state["vtail0_v"], env)
    level = state["vtail0_v"] - (probe["swing_v"] - target) / gain
    step = SLOPE_STEP_V / gain
    runs = [pnoise_run(name, level + offset, env)
            for name, offset in (("pnoise_low", -step), ("pnoise_tran", 0.0), ("pnoise_high", step))]
    centre = runs[1]
    swing, period, table, times, deck = (centre[key] for key in ("swing_v", "period_s", "table", "times", "deck"))
    if abs(swing - target) > 0.01 * target:
        raise ModelError(f"phase noise: swing {swing:.4g} V at the frozen states, whole circuit {target:.4g} V")

    # swing-to-frequency slope at the centre, through a parabola, because the frequency can
    # turn over near the regulated swing
    swings = [run["swing_v"] for run in runs]
    k_s = model.local_derivative(swing, swings, [1 / run["period_s"] for run in runs],
                                 2 * max(abs(value - swing) for value in swings), "frequency against swing")
    log = simulate("pnoise_frozen", pnoise.frozen_deck(deck, table, times), env)
    found = pnoise.read_noise(log)

    # thermal term: F weighted by the tank's sensitivity, Leeson with the tank's power
    factor, shares, rp_power = pnoise.thermal(found, pnoise.slopes_at(table, times))
    pnoise.check_rp(rp_power, state["rp_ohm"], temperature)
    p_sig = model.signal_power(swing, state["rp_ohm"])
    thermal_dbc = model.leeson_dbc(factor, temperature, p_sig, f0=1 / period, q=TANK_Q)

    # loop term: noise at the comparison and in the tail current, through the loop, times K_s
    current_slope = 1e-3 * model.local_slope(state["vtail0_v"], core["vtail_v"], core["supply_ma"],
                                             "supply current against tail gate")
    if current_slope <= 0:
        raise ModelError("core: supply current does not rise with the tail gate")
    offsets = {}
    for label, offset in pnoise.OFFSETS_HZ.items():
        compare_power, compare_groups = pnoise.baseband(found, f"compare_{label}")
        supply_power, _ = pnoise.baseband(found, f"supply_{label}")
        compare = math.sqrt(compare_power + amp["input_noise_v"][label] ** 2)
        tail = math.sqrt(supply_power)
        loop = model.integrator_loop(state["crossover_rad_s"], offset)
        swing_noise = model.swing_noise(compare, state["detector_slope"], tail,
                                        state["envelope_gain"] / current_slope, loop)
        loop_power = model.fm_phase_noise(swing_noise, k_s, offset)
        thermal_power = 10 ** (model.leeson_dbc(factor, temperature, p_sig, f0=1 / period, q=TANK_Q,
                                                offset=offset) / 10)
        offsets[label] = {"offset_hz": offset, "thermal_dbc": model.to_dbc(thermal_power),
                          "loop_dbc": model.to_dbc(loop_power),
                          "total_dbc": model.to_dbc(thermal_power + loop_power),
                          "compare_v": compare, "compare_groups": compare_groups, "tail_a": tail,
                          "swing_v": swing_noise, "follow": abs(loop / (1 + loop))}
    at = offsets["100k"]
    if abs(at["thermal_dbc"] - thermal_dbc) > 1e-6:
        raise ModelError("phase noise: thermal term differs at 100 kHz")
    figures = {
        "pn_100k_dbc": at["total_dbc"],
        "pn_thermal_dbc": thermal_dbc,
        "pn_loop_dbc": at["loop_dbc"],
        "pn_10k_dbc": offsets["10k"]["total_dbc"],
        "pn_1m_dbc": offsets["1m"]["total_dbc"],
        "noise_factor": factor,
        "pnoise_swing_v": swing,
        "pnoise_vtail_v": level,
        "pnoise_swing_low_v": swings[0],
        "pnoise_swing_high_v": swings[2],
        "pnoise_freq_low_mhz": 1e-6 / runs[0]["period_s"],
        "pnoise_freq_high_mhz": 1e-6 / runs[2]["period_s"],
        "pnoise_freq_mhz": 1e-6 / period,
        "swing_to_freq_mhz_per_v": k_s * 1e-6,
        "swing_noise_nv": at["swing_v"] * 1e9,
        "compare_noise_nv": at["compare_v"] * 1e9,
        "amp_input_noise_nv": amp["input_noise_v"]["100k"] * 1e9,
        "tail_noise_na": at["tail_a"] * 1e9,
        "loop_follow_100k": at["follow"],
    }
    for name, _ in pnoise.GROUPS:
        if name != "tank":
            figures[f"noise_factor_{name}"] = shares.get(name, 0.0)
    for name, _ in pnoise.GROUPS:
        figures[f"compare_noise_{name}_nv"] = math.sqrt(at["compare_groups"].get(name, 0.0)) * 1e9
    return figures, offsets


def startup(core, amp, state, osc_table, vdd):
    """Model envelope against the transistors' from the whole-circuit run."""
    rate = model.growth_rate(core["gm_park_s"], state["rp_ohm"])
    omega = model.crossover(amp["gm_s"], amp["cout_f"], state["detector_slope"], state["envelope_gain"])
    park_swing = core["swing_v"][0]

    # transistor envelope after the core switch closes
    time, diff, pdb = osc_table["time"], osc_table["diff"], osc_table["pdb"]
    closing = np.nonzero(pdb > vdd / 2)[0]
    if closing.size == 0:
        raise ModelError("whole circuit: PDB never rises")
    start = time[closing[0]]
    peak_time, height = envelope(time, diff)
    after = peak_time > start
    peak_time, height = peak_time[after] - start, height[after]
    final = state["transistor_swing_v"]
    t_start = model.first_time_at(peak_time, height, START_SHARE * final)
    t_settled = model.first_time_at(peak_time, height, SETTLED_SHARE * final)
    early = peak_time <= model.first_time_at(peak_time, height, GROWTH_SHARE * final)
    measured_rate = model.envelope_rate(peak_time[early], height[early],
                                        START_SHARE * final, GROWTH_SHARE * final)

    # model from the same share of its own final swing
    s = state["swing_v"]
    model_time = model.model_time_to(SETTLED_SHARE * s, START_SHARE * s, park_swing, s, rate, omega)
    return {
        "growth_model_per_us": rate * 1e-6, "growth_transistor_per_us": measured_rate * 1e-6,
        "crossover_model_mhz": omega / (2 * math.pi) * 1e-6, "park_swing_v": park_swing,
        "start_transistor_ns": t_start * 1e9,
        "t90_model_ns": model_time * 1e9, "t90_transistor_ns": (t_settled - t_start) * 1e9,
        "t90_difference_ns": (model_time - (t_settled - t_start)) * 1e9,
    }


def print_figures(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)


def main():
    env = corner()
    say(f"corner {env['name']}, {env['vdd']} V, {env['temp']} C, tank Q {TANK_Q}")

    # core with the tank: park, gm, swing and noise against the tail gate
    log = simulate("core", compose("model_core.spice", {"tank_q": TANK_Q}, env), env)
    core = core_results(log, env["dir"] / "core")
    vcm_at, vcm_slope = common_mode_line(core)

    # detector and filter on a sine about the core's common mode
    params = {"tank_q": TANK_Q, "vcm_at_amp": vcm_at, "vcm_slope": vcm_slope}
    detect = detect_results(simulate("detect", compose("model_detect.spice", params, env), env))
    s0, _ = model.invert_detector(detect["amplitude_v"], detect["error_v"])
    vtail0, _ = operating_point(core, s0)

    # amplifier at the loop's levels
    vref = model.interpolate(s0, detect["amplitude_v"], detect["vref_v"], "VREF against swing")
    params = {"tank_q": TANK_Q, "vref_level": vref, "vtail_level": vtail0}
    amp = amp_results(simulate("amp", compose("model_amp.spice", params, env), env))
    state = steady_state(core, detect, amp, env)

    # whole circuit on transistors
    cells = (ROOT / "netlist" / "ready_qual.spice").read_text().replace(
        "$ROOT/build/ready_qual.vvp", "./ready_qual.vvp")
    cells += "\n" + (ROOT / "netlist" / "aac_osc.spice").read_text()
    vvp = ROOT / "build" / "ready_qual.vvp"
    if not vvp.is_file():
        raise ModelError(f"{vvp} is missing, run make logic")
    log = simulate("osc", compose("model_osc.spice", {"tank_q": TANK_Q}, env, cells), env,
                   links=[(vvp, "ready_qual.vvp")])
    head, _ = split(figures(log), "none")
    state["transistor_swing_v"] = need(head, ["osc_swing_v"], "whole circuit")[0]
    try:
        table = read_table(env["dir"] / "osc" / "envelope.dat", ["diff", "pdb"])
    except MeasureError as error:
        raise ModelError(f"whole circuit: {error}") from None
    start = startup(core, amp, state, table, env["vdd"])

    # record the block parameters for the sweeps
    record = {"corner": env["name"], "vdd": env["vdd"], "temp": env["temp"], "tank_q": TANK_Q,
              "core": core, "detect": detect, "amp": amp, "state": state, "startup": start}
    (env["dir"] / "model.json").write_text(json.dumps(record, indent=1))

    noise, offsets = phase_noise(core, amp, state, env)
    record["phase_noise"] = {"figures": noise, "offsets": offsets}
    (env["dir"] / "model.json").write_text(json.dumps(record, indent=1))

    say("pn_100k_dbc adds a Leeson term, with F from .noise at 32 frozen states through one period"
        " weighted by the tank's sensitivity, and the amplitude loop's noise times the swing-to-frequency"
        " slope, because ngspice's devices are silent in a transient")
    error_pct = 100 * abs(state["swing_v"] - state["transistor_swing_v"]) / state["transistor_swing_v"]
    print_figures({
        "swing_error_pct": error_pct,
        "model_swing_v": state["swing_v"],
        "transistor_swing_v": state["transistor_swing_v"],
        "detector_zero_swing_v": state["s0_v"],
        "detector_slope_v_per_v": state["detector_slope"],
        "amp_gain_db": 20 * math.log10(amp["gain"]),
        "amp_input_error_mv": amp["input_error_v"] * 1e3,
        "amp_gm_us": amp["gm_s"] * 1e6,
        "amp_cout_pf": amp["cout_f"] * 1e12,
        "envelope_gain_v_per_v": state["envelope_gain"],
        "loop_gain_db": 20 * math.log10(state["loop_gain"]),
        "vtail_regulation_v": state["vtail0_v"],
        "park_v": core["park_v"],
        "gm_park_ms": core["gm_park_s"] * 1e3,
        **start,
        **noise,
    })


def run(entry, name):
    """Run a command bench's main, turning a model or simulation error into exit 1."""
    try:
        entry()
    except (ModelError, OSError, ValueError) as error:
        print(f"{name}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "model")
