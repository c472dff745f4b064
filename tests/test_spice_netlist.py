import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import spice_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"
ORDER = ["clk", "rst_n", "d", "q", "qb", "VDD", "VSS"]


@pytest.fixture
def design():
    return json.loads((CASES / "chain_small.json").read_text())


@pytest.fixture
def kit():
    return spice_netlist.read_kit_subckts(CASES / "kit_cells.spice")


def test_pins_follow_kit_order(design, kit):
    text = spice_netlist.write_netlist(design, "chain", ORDER, kit, False)
    lines = [line for line in text.split("\n") if line.startswith("x")]
    assert lines[0] == "x0 clk d rst_n VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_2"
    assert lines[1] == "x1 q VSS VSS VDD VDD qb sky130_fd_sc_hd__inv_2"
    assert ".subckt chain clk rst_n d q qb VDD VSS" in text


def test_unknown_cell_fails(design, kit):
    design["modules"]["chain"]["cells"]["invert"]["type"] = "sky130_fd_sc_hd__nand2_1"
    with pytest.raises(SystemExit, match="not in the kit library"):
        spice_netlist.write_netlist(design, "chain", ORDER, kit, False)


def test_port_order_must_name_every_port(design, kit):
    with pytest.raises(SystemExit, match="port mismatch"):
        spice_netlist.write_netlist(design, "chain", ["clk", "rst_n", "d", "q", "VDD", "VSS"], kit, False)


def test_unconnected_pin_fails(design, kit):
    del design["modules"]["chain"]["cells"]["flop"]["connections"]["RESET_B"]
    with pytest.raises(SystemExit, match="RESET_B"):
        spice_netlist.write_netlist(design, "chain", ORDER, kit, False)
