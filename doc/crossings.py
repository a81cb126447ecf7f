#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges"""

import argparse
import re
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# Crossings: process, supply, temperature, resistors, capacitors
CROSSINGS = {
    "slow_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_1v62_85c": ("ff", 1.62, 85, "low", "low"),
    "ss_1v98_m40c": ("ss", 1.98, -40, "high", "high"),
    "ss_passives_low": ("ss", 1.62, -40, "low", "low"),
    "ff_passives_high": ("ff", 1.98, 85, "high", "high"),
}
BENCHES = ["detect_dc", "amp_range", "cmp_hyst", "precharge", "loop", "notank"]

# Deck parameters set apart from the bench's own, the stability at the highest-gain tank and
# the tank check with one end open, which leaves the check the least margin
PARAMS = {"loop": {"tank_q": "20"}, "notank": {"broken": "2"}}

# Measurements that read a bench's data files after the run
POST = {"loop": "measure.loop"}

# Figures worth a line in the table; a bench not listed here shows all it prints
SHOWN = {
    "detect_dc": ["vcm_zero_v", "reps_zero_v", "vdet_offset_mv", "setting_v", "park_v",
                  "tail_at_park_ma", "vtail_q10_v"],
    "amp_range": ["amp_gain_min_db", "amp_offset_mv", "amp_out_max_v", "amp_out_min_v",
                  "amp_steer_min_v", "amp_ugf_mhz", "amp_slew_vus", "amp_pd_current_na"],
    "cmp_hyst": ["cmp_hyst_mv", "cmp_hyst_low_mv", "cmp_hyst_top_mv", "cmp_offset_mv",
                 "cmp_delay_ns", "cmp_pd_current_na", "cmp_release_ns"],
    "precharge": ["precharge_ns", "vtail_err_mv", "iref_drop_mv"],
    "loop": ["crossover_mhz", "phase_margin_deg", "filter_corner_mhz", "filter_lag_deg", "env_gain", "detector_slope"],
}
# a print line, or a .meas line with its "at=" or "from= to=" after the value
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|to)\s*=.*)?\s*$")


def header(process, vdd, temp, res, cap):
    """Model includes of one crossing, the kit's combined models without mismatch."""
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    parts = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {COMBINED / part}" for part in parts]
    options = tomllib.loads((ROOT / "signoff/aac_osc.toml").read_text())["spice"]["options"]
    lines += [f".option {options}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines)


def deck(bench, crossing):
    """The bench deck with the crossing's models in place of its own .lib and vdd lines."""
    text = (ROOT / "benches" / f"{bench}.spice").read_text().splitlines()
    out = [text[0], header(*CROSSINGS[crossing])]
    for line in text[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".lib"):
            continue

        # drop the bench's own supply, keeping its other parameters
        if lowered.startswith(".param"):
            line = re.sub(r"\bvdd\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            if line.split() == [".param"]:
                continue
            for name, value in PARAMS.get(bench, {}).items():
                line = re.sub(rf"(?i)(?<=\s){name}=[^\s{{=]\S*", f"{name}={value}", line)
        if lowered.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            line = f".include {(ROOT / 'benches' / name).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def run(bench, crossing, folder):
    work = folder / crossing / bench
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{bench}.spice"
    path.write_text(deck(bench, crossing))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    output = result.stdout
    failed = result.returncode != 0 or re.search(r"^Error|fatal", result.stdout + result.stderr, re.M)

    # run the bench's own measurement on what it wrote
    if bench in POST and not failed:
        env = dict(os.environ, SIGNOFF_DIR=str(work), SIGNOFF_VDD=str(CROSSINGS[crossing][1]))
        post = subprocess.run([sys.executable, "-m", POST[bench]], cwd=ROOT, env=env,
                              capture_output=True, text=True)
        (work / "post.log").write_text(post.stdout + post.stderr)
        output += post.stdout
        failed = post.returncode != 0
    return bench, crossing, parse_figures(output), bool(failed)


def parse_figures(output):
    """Named figures of a bench's printed output; other lines are not figures."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    args = parser.parse_args()
    folder = Path(args.out)

    # run every bench at every crossing
    missing = [bench for bench in args.benches if not (ROOT / "benches" / f"{bench}.spice").is_file()]
    if missing:
        sys.exit(f"error: no bench {', '.join(missing)}")
    jobs = [(bench, crossing) for bench in args.benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, folder), jobs))

    # print one table a bench
    failures = 0
    missing = []
    for bench in args.benches:
        rows = [result for result in results if result[0] == bench]
        names = SHOWN.get(bench) or sorted({name for _, _, figures, _ in rows for name in figures})
        print(f"\n### {bench}\n")
        print("| Figure | " + " | ".join(CROSSINGS) + " |")
        print("|---|" + "---|" * len(CROSSINGS))
        for name in names:
            cells = []
            for crossing in CROSSINGS:
                figures = next(figures for b, c, figures, _ in rows if c == crossing)
                cells.append(f"{figures[name]:.4g}" if name in figures else "none")
                if name not in figures:
                    missing.append(f"{bench} at {crossing}: {name} not printed")
            print(f"| {name} | " + " | ".join(cells) + " |")
        for _, crossing, _, failed in rows:
            if failed:
                failures += 1
                print(f"\n{bench} at {crossing}: ngspice failed, see {folder / crossing / bench / 'run.log'}")
    for line in missing:
        print(f"\n{line}")
    sys.exit(1 if failures or missing else 0)


if __name__ == "__main__":
    main()
