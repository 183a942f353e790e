"""Tests of the routed sequencer writer"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "routed_spice.py"

sys.path.insert(0, str(ROOT / "scripts"))
import routed_spice  # noqa: E402
from sequencer_spice import MappingError, read_cell_pins  # noqa: E402

NETLIST = (CASES / "routed_small.v").read_text()
SPEF = (CASES / "routed_small.spef").read_text()

EXPECTED_INSTANCES = [
    "Xu_gate mid_0 A0 A1 VDDL VSS sg13g2_nand2_1",
    "Xu_inv Y mid_0 VDDL VSS sg13g2_inv_1",
    "Xq_reg__DFF_ Q open_q CLK Y tie VDDL VSS sg13g2_dfrbp_1",
    "Xu_tie tie VDDL VSS sg13g2_tiehi",
]
EXPECTED_WIRES_FF = {"A0": 2.0, "A1": 1.5, "CLK": 3.0, "mid_0": 3.5, "Y": 4.0, "Q": 1.0, "tie": 0.2}


def write(tmp_path, netlist=NETLIST, spef=SPEF, ports=None):
    """Run the writer on a netlist and SPEF; return its exit status, output text and messages."""
    (tmp_path / "small.v").write_text(netlist)
    (tmp_path / "small.spef").write_text(spef)
    output = tmp_path / "small.spice"
    output.write_text("left from an earlier run\n")
    ports = ports or CASES / "routed_small_ports.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "small.v"), str(tmp_path / "small.spef"),
                             str(CASES / "routed_cells.spice"), str(ports), str(output), "--top", "tiny"],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result.returncode, output.read_text() if output.exists() else None, result.stdout + result.stderr


def test_small_netlist_gives_the_known_answer(tmp_path):
    status, text, messages = write(tmp_path)
    assert status == 0
    lines = text.splitlines()
    assert ".subckt tiny CLK A0 A1 Y Q VDDL VSS" in lines
    assert [line for line in lines if line.startswith("X")] == EXPECTED_INSTANCES
    wires = {}
    for line in lines:
        if line.startswith("C"):
            name, node, ground, value = line.split()
            assert name == f"Cwire_{node}" and ground == "VSS" and value.endswith("f")
            wires[node] = float(value[:-1])
    assert wires == pytest.approx(EXPECTED_WIRES_FF)
    assert "4 kit cells, 44 devices, 7 wire capacitors (15.2 fF)" in lines[0]
    assert "1 cells without devices left out" in lines[1]
    assert "nets on one pin, with no wire: open_q" in messages
    assert "12.2 fF to ground and 3.0 fF of coupling" in messages


def test_extraction_sums_ground_and_coupling():
    nets, ports = routed_spice.read_spef(SPEF, "small.spef")
    assert ports == {"A[0]", "A[1]", "CLK", "Q", "Y"}
    assert nets["mid[0]"]["ground"] == pytest.approx(2.5e-15)
    assert nets["mid[0]"]["coupling"] == pytest.approx(1e-15)
    assert nets["A[0]"]["resistance"] == pytest.approx(32.5)
    assert nets["tie"]["pins"] == {("u_tie", "L_HI"), ("q_reg$_DFF_", "RESET_B")}


def test_fill_cell_is_left_out_and_open_output_gets_its_own_node():
    netlist = NETLIST.replace(",\n    .Q_N(open_q)", "").replace(" wire open_q;\n", "")
    module = routed_spice.read_module(netlist, "small.v")
    nets, ports = routed_spice.read_spef(SPEF, "small.spef")
    cells, devices = read_cell_pins(CASES / "routed_cells.spice")
    pins = routed_spice.reference_ports(CASES / "routed_small_ports.spice", "tiny")
    lines, kept, left_out, capacitors, unrouted = routed_spice.convert(module, nets, ports, cells, devices, pins)
    assert left_out == {"sg13g2_fill_1": 1}
    assert sum(kept.values()) == 4
    assert "Xq_reg__DFF_ Q q_reg__DFF__Q_N CLK Y tie VDDL VSS sg13g2_dfrbp_1" in lines
    assert unrouted == []
    assert sum(capacitors) == pytest.approx(15.2e-15)


def test_missing_spef_fails(tmp_path):
    (tmp_path / "small.v").write_text(NETLIST)
    output = tmp_path / "small.spice"
    output.write_text("left from an earlier run\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "small.v"), str(tmp_path / "none.spef"),
                             str(CASES / "routed_cells.spice"), str(CASES / "routed_small_ports.spice"), str(output),
                             "--top", "tiny"], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert not output.exists()


def test_garbled_spef_fails(tmp_path):
    status, text, messages = write(tmp_path, spef=(CASES / "routed_small_garbled.spef").read_text())
    assert status != 0 and text is None
    assert "'0.0O1' is not a number" in messages


FAILURES = {
    "net without an entry": (NETLIST, SPEF.split("*D_NET *7 ")[0], "net tie has 2 pins and no entry"),
    "net the netlist lacks": (NETLIST, SPEF + "\n*D_NET ghost 0.001\n*CONN\n*I *9:A I\n*CAP\n1 ghost 0.001\n*END\n",
                              "the SPEF gives net ghost, which the netlist lacks"),
    "no end": (NETLIST, SPEF.rsplit("*END", 1)[0], "net tie has no *END"),
    "total unlike its parts": (NETLIST, SPEF.replace("*D_NET *5 0.004", "*D_NET *5 0.005"),
                               "the capacitors of net Y add up to 4.0000 fF, its total is 5.0000 fF"),
    "other pins": (NETLIST, SPEF.replace("*I *10:D I", "*I *10:CLK I"), "net Y connects other pins"),
    "unknown name": (NETLIST, SPEF.replace("*I *11:L_HI O", "*I *13:L_HI O"), "*13:L_HI is not in the name map"),
    "assign": (NETLIST.replace("endmodule", " assign Q = Y;\nendmodule"), SPEF, "'assign' statements are not read"),
    "undeclared net": (NETLIST.replace(".D(Y)", ".D(Z)"), SPEF, "q_reg$_DFF_/D is on undeclared net Z"),
    "no units": (NETLIST, SPEF.replace("*C_UNIT 1 PF\n", ""), "a net comes before the units"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_broken_input_fails(case, tmp_path):
    netlist, spef, message = FAILURES[case]
    status, text, messages = write(tmp_path, netlist, spef)
    assert status != 0 and text is None
    assert message in messages


def test_ports_unlike_the_synthesised_netlist_fail(tmp_path):
    ports = tmp_path / "ports.spice"
    ports.write_text(".subckt tiny CLK A0 A1 A2 Y Q VDDL VSS\n.ends tiny\n")
    status, text, messages = write(tmp_path, ports=ports)
    assert status != 0 and text is None
    assert "only synthesised: ['A2']" in messages


def test_reference_without_the_supplies_fails(tmp_path):
    ports = tmp_path / "ports.spice"
    ports.write_text(".subckt tiny CLK A0 A1 Y Q\n.ends tiny\n")
    with pytest.raises(MappingError):
        routed_spice.reference_ports(ports, "tiny")
