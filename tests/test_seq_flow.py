"""Tests of the sequencer flow script's readers"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("seq_flow", ROOT / "scripts" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)

RTL = """
  sg13g2_and2_1 u_gate (.X(gated), .A(late), .B(early));
  sg13g2_nand2_1 u_done (.Y(done_b), .A(gated), .B(hold[2]));
"""
CONSTRAINTS = """
set_false_path -rise_through [get_pins u_gate/B]
set_data_check -rise_from [sequencer_pin u_done/B] -rise_to [sequencer_pin u_gate/A] -setup 1.0
"""


def test_every_data_check_is_read():
    result = seq_flow.parse_sta((CASES / "seq_flow_sta.log").read_text(), "fast")
    slacks = {pin: float(slack) for pin, slack in result["checks"]}
    assert slacks == {"u_wwl_and/B": -1.025, "u_window/B": -0.024, "u_window/C": 3.627,
                      "u_strobe_gate/B": 0.271}
    assert result["setup"] == pytest.approx(-1.0253)
    assert result["hold"] == pytest.approx(0.1496)
    assert result["reset_slack"] == pytest.approx(0.6401)
    assert result["rule_violations"] == 1


def test_missing_data_check_fails():
    text = (CASES / "seq_flow_sta.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("u_window/C "))
    with pytest.raises(seq_flow.FlowError):
        seq_flow.parse_sta(text, "fast")


def test_untouched_and_buffered_inputs_pass():
    routed = """
 sg13g2_and2_1 u_gate (.A(late),
    .B(net7),
    .X(gated));
 sg13g2_buf_1 rebuffer3 (.A(early),
    .X(net7));
 sg13g2_nand2_1 u_done (.A(gated),
    .B(\\hold[2] ),
    .Y(done_b));
"""
    assert seq_flow.constrained_inputs_moved(RTL, routed, CONSTRAINTS) == []


def test_swapped_inputs_are_caught():
    routed = """
 sg13g2_and2_1 u_gate (.A(early),
    .B(late),
    .X(gated));
 sg13g2_nand2_1 u_done (.A(gated),
    .B(\\hold[2] ),
    .Y(done_b));
"""
    assert seq_flow.constrained_inputs_moved(RTL, routed, CONSTRAINTS) == ["u_gate/A", "u_gate/B"]


def test_constraint_on_a_missing_instance_fails():
    with pytest.raises(seq_flow.FlowError):
        seq_flow.constrained_inputs_moved(RTL, RTL, "set_false_path -through [get_pins u_other/A]")
