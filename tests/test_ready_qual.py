# Ready qualifier tests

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

TESTBENCH = r"""
`timescale 1ns/1ps

module ready_qual_tb;

    logic clk = 1'b0;
    logic pd;
    logic comp;
    wire  ready;
    logic pd_seen = 1'b0;
    integer failures = 0;
    integer unknown_outputs = 0;
    integer gated_edges = 0;
    integer cycles;
    integer seed = 7;

    ready_qual dut (.CLK(clk), .PD(pd), .COMP(comp), .READY(ready));

    always #10 clk = ~clk;

    // Watch READY once power-down has been seen
    always @(posedge pd) pd_seen = 1'b1;
    always @(ready or posedge clk or negedge clk)
        if (pd_seen && $isunknown(ready)) unknown_outputs = unknown_outputs + 1;

    // Count gated clock edges in power-down
    always @(posedge dut.clock_gated) if (pd === 1'b1) gated_edges = gated_edges + 1;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Count rising clock edges until READY is high
    task automatic cycles_to_ready(output integer count);
        count = 0;
        while (ready !== 1'b1 && count < 100) begin
            @(posedge clk);
            #1 count = count + 1;
        end
    endtask

    initial begin
        // Start with unknown pins, then power down
        pd = 1'bx;
        comp = 1'bx;
        #35 pd = 1'b1;
        #1 check(ready === 1'b0, "READY low as soon as PD rises");

        // Toggle COMP in power-down
        $display("power-down with COMP toggling");
        repeat (60) begin
            @(negedge clk) comp = $random(seed);
        end
        comp = 1'bx;
        repeat (5) @(negedge clk);
        check(ready === 1'b0, "READY low in power-down");
        check(gated_edges == 0, "no gated clock edge in power-down");

        // Release power-down and raise COMP just after an edge
        $display("release and qualify");
        comp = 1'b0;
        @(negedge clk) pd = 1'b0;
        @(posedge clk) #5 comp = 1'b1;
        cycles_to_ready(cycles);
        $display("cycles from COMP to READY = %0d", cycles);
        check(cycles == 34, "READY on the 34th edge after COMP");

        // Drop COMP for one edge only
        $display("short dip of COMP");
        @(posedge clk) #5 comp = 1'b0;
        @(posedge clk) #5 comp = 1'b1;
        repeat (4) @(posedge clk);
        #1 check(ready === 1'b0, "READY cleared by a synchronised low COMP");
        cycles_to_ready(cycles);
        $display("cycles from restart to READY = %0d", cycles);
        check(cycles == 30, "count restarts after the dip");

        // Assert power-down mid-cycle while READY is high
        $display("asynchronous clear");
        @(posedge clk) #3 pd = 1'b1;
        #0.1 check(ready === 1'b0, "READY cleared at once by PD");
        repeat (40) @(posedge clk);
        check(ready === 1'b0, "READY held low in power-down with COMP high");
        check(dut.count === 5'd0 && dut.comp_sync === 2'b00, "counter and synchroniser reset");

        // Release with COMP already high
        $display("release with COMP high");
        @(negedge clk) pd = 1'b0;
        cycles_to_ready(cycles);
        $display("cycles from release to READY = %0d", cycles);
        check(cycles == 34, "READY on the 34th edge after release");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
"""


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


# Icarus reset and unknown test
def test_reset_and_unknowns(tmp_path):
    bench = tmp_path / "ready_qual_tb.sv"
    bench.write_text(TESTBENCH)
    image = tmp_path / "ready_qual_tb.vvp"
    compile_verilog(image, "ready_qual_tb", [RTL[0], bench])
    log, code = run(["vvp", "-n", str(image)], tmp_path)
    print(log)
    assert code == 0, log
    figures = parse_figures(log, ["failures", "unknown_outputs"])
    assert "FAIL" not in log
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert "cycles from COMP to READY = 34" in log
