#!/usr/bin/env python3
"""Mismatch contributors to the regulated swing"""

import argparse
import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
MODELS = {
    "mos": ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
            "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"],
    "res": ["sky130_fd_pr__res_high_po"],
    "cap": ["sky130_fd_pr__cap_mim_m3_1"],
}
BLOCKS = ["aac_detect", "aac_bias", "aac_amp"]

# Groups of matched devices, by block and instance name
GROUPS = {
    "follower quad": ("aac_detect", r"XF\d"),
    "R_L strings": ("aac_detect", r"XR[LR]\d+"),
    "setting string R_SET": ("aac_detect", r"XRS\d+"),
    "setting source and sink copies": ("aac_detect", r"XMS(RC|NK)"),
    "I_SET diode and its copy in aac_bias": ("aac_bias", r"XM[RI]S?"),
    "source diode and its sink copy in aac_bias": ("aac_bias", r"XP[DK]"),
    "sink diode in aac_bias": ("aac_bias", r"XND"),
    "other devices of aac_bias": ("aac_bias", r"X(?!M[RI]|P[DK]|ND).*"),
    "amplifier input pair": ("aac_amp", r"XM[12]"),
    "amplifier mirror load": ("aac_amp", r"XM[34]"),
    "amplifier bias and tail": ("aac_amp", r"XM(B|T\d)"),
    "all devices of the macro": (None, None),
}


def kit_header(seed):
    """Typical-corner model includes with mismatch on."""
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice",
                 "continuous/models_diodes.spice", "continuous/models_resistors.spice",
                 "continuous/models_capacitors.spice", "corners/tt.spice",
                 "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"]:
        lines.append(f".include {PDK / part}")
    lines.append(f".option seed={seed}")
    return "\n".join(lines)


def quiet_wrappers():
    """Subcircuits that place a kit device with its mismatch switched off."""
    text = []
    for model in MODELS["mos"]:
        text += [f".subckt quiet_{model} d g s b params: L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 MC_MM_SWITCH=0",
                 f"X1 d g s b {model} L={{L}} W={{W}} nf={{nf}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}}",
                 ".ends"]
    for model in MODELS["res"]:
        text += [f".subckt quiet_{model} a b sub params: W=1 L=1 MC_MM_SWITCH=0",
                 f"X1 a b sub {model} W={{W}} L={{L}}", ".ends"]
    for model in MODELS["cap"]:
        text += [f".subckt quiet_{model} a b params: W=1 L=1 MC_MM_SWITCH=0",
                 f"X1 a b {model} W={{W}} L={{L}}", ".ends"]
    return "\n".join(text)


def quieted(block, keep):
    """A block's netlist with every device outside the pattern keep moved to a quiet wrapper."""
    folder = "benches" if block == "tank" else "netlist"
    text = (ROOT / folder / f"{block}.spice").read_text()
    out = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and not (keep and re.fullmatch(keep, fields[0])):
            models = [name for names in MODELS.values() for name in names]
            line = " ".join("quiet_" + field if field in models else field for field in fields)
        out.append(line)
    return "\n".join(out)


def bias_instance():
    """aac_bias wired by port name, its VTAIL on the servoed amplifier's output."""
    text = (ROOT / "netlist/aac_bias.spice").read_text()
    ports = re.search(r"^\.subckt\s+aac_bias\s+(.*)$", text, re.M | re.I).group(1).split()
    nodes = {"VTAIL": "out", "VSS": "0", "COMPR": "0"}
    return "Xbias " + " ".join(nodes.get(port.upper(), port.lower()) for port in ports) + " aac_bias"


def deck(seed, group):
    """Detector, bias and a servoed amplifier at zero swing."""
    block, keep = GROUPS[group]
    parts = [f"* mismatch contributors, seed {seed}", kit_header(seed), quiet_wrappers()]
    for name in BLOCKS + ["tank"]:
        if block is None and name != "tank":
            parts.append((ROOT / "netlist" / f"{name}.spice").read_text())
        else:
            parts.append(quieted(name, keep if name == block else None))
    parts.append("""
* zero swing at the regulated common mode, setting current from the host source
VDD vdd 0 1.8
VCT ct 0 0.75
VPD pd 0 0
VBG bg 0 1.2
Xiset iset bg 0 iset_source
Xdet ct ct ct isrc isnk rect vref v90 pd vdd 0 aac_detect
""" + bias_instance() + """
VICMP vdd icmp 0

* servo the amplifier's output to the tail gate level to read its offset
Xamp vref inn out park iamp hold pdb vdd 0 aac_amp
VLEVEL level 0 0.75
EERROR inn vref out level 1

* let the release precharge finish before reading the levels
.control
tran 2n 1.5u
let setting_v = v(vref) - v(xdet.reps)
let offset_v = v(rect) - v(xdet.reps)
let amplifier_v = v(inn) - v(vref)
meas tran setting find setting_v at=1.45u
meas tran offset find offset_v at=1.45u
meas tran amplifier find amplifier_v at=1.45u
print setting offset amplifier
quit
.endc
.end
""")
    return "\n".join(parts)


NUMBER = re.compile(r"=\s*([-+0-9.eE]+)")


def run_one(seed, group, folder):
    path = Path(folder) / f"{group.replace(' ', '_')}_{seed}.sp"
    path.write_text(deck(seed, group))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    values = [float(match.group(1)) for line in result.stdout.splitlines()
              if line.startswith(("setting =", "offset =", "amplifier =")) for match in [NUMBER.search(line)] if match]
    if result.returncode != 0 or len(values) != 3:
        raise RuntimeError(f"{path}: ngspice failed or printed {len(values)} values\n{result.stdout[-800:]}")
    setting, offset, amplifier = values
    return setting, offset, amplifier


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--slope", type=float, default=0.293,
                        help="incremental detector slope, volts of VDET per volt of swing")
    parser.add_argument("--swing", type=float, default=0.795, help="nominal swing in volts")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    rows = []
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(args.jobs) as pool:
        for group in GROUPS:
            print(f"running {group}, {args.samples} samples", file=sys.stderr)
            results = list(pool.map(lambda seed: run_one(seed, group, folder), range(1, args.samples + 1)))

            # refer each sample to the detector input: the loop holds RECT - REPS = setting + offset
            error = [setting + amplifier - offset for setting, offset, amplifier in results]
            sigma_mv = statistics.stdev(error) * 1e3
            rows.append((group, sigma_mv, sigma_mv / 1e3 / args.slope / args.swing * 100))

    print(f"| Group | Input-referred sigma (mV) | Swing sigma over mean (%) |")
    print(f"|---|---|---|")
    for group, sigma_mv, percent in rows:
        print(f"| {group} | {sigma_mv:.2f} | {percent:.2f} |")


if __name__ == "__main__":
    main()
