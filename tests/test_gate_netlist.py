"""Gate netlist and flow report tests"""

import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build" / "ready_qual.cdl"
MASTERS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
           / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl")

sys.path.insert(0, str(ROOT / "flow"))
from gate_netlist import check_netlist, read_instances  # noqa: E402

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


@pytest.fixture(scope="module")
def masters():
    return MASTERS.read_text()


@pytest.fixture(scope="module")
def routed():
    assert NETLIST.exists(), "build/ready_qual.cdl is missing, run make flow"
    return NETLIST.read_text()


def drop_last_pin(text, instance):
    """Remove the last node of one instance, as a copy of the netlist."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(instance + " "):
            tokens = line.split()
            lines[index] = " ".join(tokens[:-2] + tokens[-1:])
            return "\n".join(lines)
    raise AssertionError(f"{instance} not in the netlist")


def test_routed_netlist_matches_masters(routed, masters):
    instances = read_instances(routed)
    print(f"checking {len(instances)} instances of build/ready_qual.cdl")
    assert check_netlist(routed, masters) == []


def test_routed_netlist_keeps_clock_gate(routed):
    names = {name for name, _, _ in read_instances(routed)}
    assert "Xclock_gate" in names


def test_dropped_pin_fails(routed, masters):
    problems = check_netlist(drop_last_pin(routed, "Xclock_gate"), masters)
    print(problems)
    assert any("Xclock_gate" in problem and "nodes" in problem for problem in problems)


def test_ground_on_signal_net_fails(masters):
    text = (CASES / "gate_cells.cdl").read_text()
    assert check_netlist(text, masters) == []
    miswired = text.replace("net2 CLK VSS VSS VDD VDD", "net2 CLK clock_gated VSS VDD VDD")
    problems = check_netlist(miswired, masters)
    print(problems)
    assert problems == ["Xclock_gate: VGND on clock_gated, not VSS"]


def test_positional_order_fails(masters):
    # Pins in Liberty order, as yosys write_spice gave them
    text = (CASES / "gate_cells.cdl").read_text().replace(
        "net2 CLK VSS VSS VDD VDD clock_gated", "clock_gated net2 CLK VSS VDD VDD VSS")
    problems = check_netlist(text, masters)
    print(problems)
    assert "Xclock_gate: VGND on CLK, not VSS" in problems
    assert "Xclock_gate: signal pin X on supply VSS" in problems


def test_garbled_netlist_fails(masters):
    with pytest.raises(ValueError):
        check_netlist("+ VSS VDD\n", masters)
    with pytest.raises(ValueError):
        check_netlist(".SUBCKT ready_qual A\n.ENDS\n", masters)


def test_slack_known_answer():
    setup, hold = flow_run.parse_slack((CASES / "flow_corners.rpt").read_text())
    print(f"setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(2.834)
    assert hold == pytest.approx(0.094)


def test_slack_missing_corner_fails():
    text = (CASES / "flow_corners.rpt").read_text()
    with pytest.raises(ValueError):
        flow_run.parse_slack(text.split("hold fast")[0])


def test_slack_garbled_line_fails():
    text = (CASES / "flow_corners.rpt").read_text().replace("clk                                     0.094", "clk  n/a")
    with pytest.raises(ValueError):
        flow_run.parse_slack(text)


def test_violations_known_answer():
    assert flow_run.parse_violations((CASES / "flow_route.log").read_text()) == 0


def test_violations_missing_fails():
    with pytest.raises(ValueError):
        flow_run.parse_violations("[INFO DRT-0194] Start detail routing.\n")
