# Ready qualifier tests

import difflib
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = [ROOT / "rtl/ready_qual.sv", ROOT / "rtl/ready_qual_cosim.sv"]
NETLIST = ROOT / "netlist/ready_qual.spice"
DECK = ROOT / "tests/cases/ready_qual_cosim.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
BENCH_FILES = ["rtl/ready_qual.sv", "benches/logic/ready_qual_tb.sv", "benches/logic/run.sh"]
FAULTS = sorted((ROOT / "tests/faults").glob("logic_*.patch"))

# Designer slips that the logic bench must catch
MUTATIONS = {
    "stages_swapped": ("comp_sync <= {comp_sync[0], COMP};", "comp_sync <= {COMP, comp_sync[1]};"),
    "one_stage": ("end else if (!comp_sync[1]) begin", "end else if (!comp_sync[0]) begin"),
    "clear_on_low": ("posedge clock_gated or posedge PD) begin\n        if (PD) begin",
                     "posedge clock_gated or negedge PD) begin\n        if (!PD) begin"),
    "ready_kept_on_dip": ("            count <= '0;\n            READY <= 1'b0;\n        end else if (&count)",
                          "            count <= '0;\n        end else if (&count)"),
    "ungated_clock": (".A_N(PD),", ".A_N(1'b0),"),
}


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures missing from output: {', '.join(missing)}")
    return figures


def run(command, cwd):
    print("running", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr, result.returncode


def compile_verilog(output, top, sources):
    command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(output),
        "-l", str(CELL_MODELS / "primitives.v"), "-l", str(CELL_MODELS / "sky130_fd_sc_hd.v"),
        *[str(source) for source in sources],
    ]
    log, code = run(command, ROOT)
    assert code == 0, log


def stage_deck(folder, deck_text):
    netlist = NETLIST.read_text().replace("$ROOT", str(folder))
    (folder / "ready_qual.spice").write_text(netlist)
    deck_text = deck_text.replace("../../netlist/ready_qual.spice", "ready_qual.spice")
    (folder / "case.spice").write_text(deck_text)
    return folder / "case.spice"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    folder = tmp_path_factory.mktemp("ready_qual")
    (folder / "build").mkdir()
    print("building the co-simulation image", flush=True)
    compile_verilog(folder / "build/ready_qual.vvp", "ready_qual_cosim", RTL)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


# Figure parser
def test_parse_known_figures():
    text = "noise line\nready_delay_us = 0.675\n  failures = 2\nready_delay_us_extra = 9\n"
    figures = parse_figures(text, ["ready_delay_us", "failures"])
    assert figures == {"ready_delay_us": 0.675, "failures": 2.0}


def test_parse_missing_figure_fails():
    with pytest.raises(ValueError):
        parse_figures("failures = 0\n", ["failures", "ready_delay_us"])


def test_parse_garbled_figure_fails():
    with pytest.raises(ValueError):
        parse_figures("ready_delay_us = 0.6.7\n", ["ready_delay_us"])
    with pytest.raises(ValueError):
        parse_figures("ready_delay_us =\n", ["ready_delay_us"])


# Co-simulation deck
def test_cosim_deck(build):
    deck = stage_deck(build, DECK.read_text())
    log, code = run(["ngspice", "-b", deck.name], build)
    print(log[-600:])
    assert code == 0, log
    assert "failed" not in log and "Error" not in log, log
    names = ["ready_delay_us", "restart_delay_us", "comp_fall_delay_ns",
             "pd_clear_delay_ns", "ready_pd_max_v", "failures"]
    figures = parse_figures(log, names)

    # COMP rises 5 ns after a clock edge, so READY lands 33.75 cycles later
    assert figures["ready_delay_us"] == pytest.approx(0.675, abs=0.002)
    assert figures["restart_delay_us"] == pytest.approx(0.675, abs=0.002)
    assert figures["comp_fall_delay_ns"] == pytest.approx(55.0, abs=1.0)
    assert 0.0 <= figures["pd_clear_delay_ns"] < 1.0
    assert figures["ready_pd_max_v"] < 0.05
    assert figures["failures"] == 0


def test_cosim_deck_without_comp_fails(build, tmp_path):
    text = re.sub(r"^vcomp .*\n(\+.*\n)*", "vcomp comp 0 0\n", DECK.read_text(), flags=re.M)
    assert "vcomp comp 0 0\n" in text
    shutil.copytree(build / "build", tmp_path / "build")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = stage_deck(tmp_path, text)
    log, _ = run(["ngspice", "-b", deck.name], tmp_path)
    figures = parse_figures(log, ["failures"])
    print("failures without COMP =", figures["failures"])
    assert figures["failures"] >= 4


# Icarus logic bench
def stage_bench(folder):
    for name in BENCH_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)


def apply_patch(folder, patch):
    log, code = run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], folder)
    assert code == 0, log


def run_bench(folder):
    log, code = run(["sh", "benches/logic/run.sh", str(folder / "out")], folder)
    print(log[-400:])
    return log, code


def test_logic_bench(tmp_path):
    stage_bench(tmp_path)
    log, code = run_bench(tmp_path)
    assert code == 0, log
    figures = parse_figures(log, ["failures", "unknown_outputs"])
    assert "FAIL" not in log
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert "rising edges from COMP to READY: 34" in log
    rises = re.search(r"^READY rises: (\d+), PD pulses: (\d+)", log, flags=re.M)
    assert rises and int(rises.group(1)) >= 100 and int(rises.group(2)) >= 20, log


def test_logic_bench_without_rtl_fails(tmp_path):
    stage_bench(tmp_path)
    (tmp_path / "rtl/ready_qual.sv").unlink()
    log, code = run_bench(tmp_path)
    assert code != 0, log
    assert "failures =" not in log


def test_logic_bench_without_figures_fails(tmp_path):
    stage_bench(tmp_path)
    bench = tmp_path / "benches/logic/ready_qual_tb.sv"
    text = bench.read_text()
    assert '$display("unknown_outputs = %0d", unknown_outputs);' in text
    bench.write_text(text.replace('$display("unknown_outputs = %0d", unknown_outputs);', ""))
    log, code = run_bench(tmp_path)
    assert code != 0, log


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_logic_bench_catches_planted_fault(tmp_path, patch):
    stage_bench(tmp_path)
    apply_patch(tmp_path, patch)
    log, code = run_bench(tmp_path)
    assert code == 0, log
    figures = parse_figures(log, ["failures", "unknown_outputs"])
    print(patch.name, "failures =", figures["failures"])
    assert figures["failures"] > 0


def test_planted_fault_exists():
    assert FAULTS, "no tests/faults/logic_*.patch"


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_logic_bench_catches_mutation(tmp_path, name):
    stage_bench(tmp_path)
    old, new = MUTATIONS[name]
    source = (ROOT / "rtl/ready_qual.sv").read_text()
    assert source.count(old) == 1, f"mutation {name} no longer matches rtl/ready_qual.sv"

    # Write the slip as a patch against the copy
    lines = difflib.unified_diff(source.splitlines(keepends=True),
                                 source.replace(old, new).splitlines(keepends=True),
                                 "a/rtl/ready_qual.sv", "b/rtl/ready_qual.sv")
    patch = tmp_path / f"{name}.patch"
    patch.write_text("".join(lines))
    apply_patch(tmp_path, patch)

    log, code = run_bench(tmp_path)
    assert code == 0, log
    figures = parse_figures(log, ["failures", "unknown_outputs"])
    print(name, "failures =", figures["failures"])
    assert figures["failures"] > 0
