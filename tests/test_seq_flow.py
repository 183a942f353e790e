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


# Record of the flow's inputs

@pytest.fixture
def flow_tree(tmp_path, monkeypatch):
    """A project tree with an RTL file, a flow configuration and a finished run's results."""
    (tmp_path / "rtl").mkdir()
    (tmp_path / "flow").mkdir()
    (tmp_path / "scripts").mkdir()
    (tmp_path / "rtl" / "sequencer.sv").write_text("module sequencer; endmodule\n")
    (tmp_path / "flow" / "config.mk").write_text("export CORE_UTILIZATION = 35\n")
    (tmp_path / "flow" / "sequencer.sdc").write_text("create_clock -period 10 [get_ports CLK]\n")
    script = tmp_path / "scripts" / "seq_flow.py"
    script.write_text("# flow script\n")
    monkeypatch.setattr(seq_flow, "ROOT", tmp_path)
    monkeypatch.setattr(seq_flow, "RTL", tmp_path / "rtl" / "sequencer.sv")
    monkeypatch.setattr(seq_flow, "CONFIG", tmp_path / "flow" / "config.mk")
    monkeypatch.setattr(seq_flow, "__file__", str(script))
    work = tmp_path / "work"
    results = work / "results"
    results.mkdir(parents=True)
    for name in seq_flow.RESULTS:
        (results / name).write_text(f"{name} of the run\n")
    setting = {"flow_home": "/flow", "pdk_root": "/pdk", "cores": 2}
    seq_flow.write_record(work, results, seq_flow.flow_inputs(), setting)
    return tmp_path, work, results, setting


def test_record_of_the_current_inputs_is_accepted(flow_tree):
    root, work, results, setting = flow_tree
    print(sorted(seq_flow.flow_inputs()))
    assert sorted(seq_flow.flow_inputs()) == ["flow/config.mk", "flow/sequencer.sdc", "rtl/sequencer.sv",
                                              "scripts/seq_flow.py"]
    seq_flow.check_record(work, results, seq_flow.flow_inputs(), setting)


@pytest.mark.parametrize("change", ["rtl", "constraints", "new file", "removed file", "setting", "result",
                                    "no record", "garbled record"])
def test_stale_or_altered_run_is_refused(flow_tree, change):
    root, work, results, setting = flow_tree
    if change == "rtl":
        (root / "rtl" / "sequencer.sv").write_text("module sequencer (input CLK); endmodule\n")
    elif change == "constraints":
        (root / "flow" / "sequencer.sdc").write_text("create_clock -period 5 [get_ports CLK]\n")
    elif change == "new file":
        (root / "flow" / "extra.tcl").write_text("puts extra\n")
    elif change == "removed file":
        (root / "flow" / "sequencer.sdc").unlink()
    elif change == "setting":
        setting = dict(setting, cores=4)
    elif change == "result":
        (results / "6_final.spef").write_text("edited\n")
    elif change == "no record":
        (work / seq_flow.RECORD).unlink()
    else:
        (work / seq_flow.RECORD).write_text("{\"inputs\": [")
    with pytest.raises(seq_flow.FlowError) as error:
        seq_flow.check_record(work, results, seq_flow.flow_inputs(), setting)
    print(error.value)


# Kit filler and the deck's density table

def test_filler_output_is_read():
    added = seq_flow.filler_result((CASES / "seq_flow_filler.log").read_text(),
                                   (CASES / "seq_flow_fill_counts.log").read_text())
    assert added == {"Activ": 223, "GatPoly": 223, "Metal1": 316, "Metal2": 510, "Metal3": 303,
                     "Metal4": 319, "Metal5": 301}


@pytest.mark.parametrize("change", ["no filler log", "metal step missing", "no counts", "garbled count",
                                    "no activ fill", "top metal lost", "top metal refilled"])
def test_garbled_or_missing_filler_output_fails(change):
    filler_log = (CASES / "seq_flow_filler.log").read_text()
    counts = (CASES / "seq_flow_fill_counts.log").read_text()
    if change == "no filler log":
        filler_log = ""
    elif change == "metal step missing":
        filler_log = filler_log.replace("Filling M3\n", "")
    elif change == "no counts":
        counts = ""
    elif change == "garbled count":
        counts = counts.replace("fill 8/22 before 0 after 316", "fill 8/22 before 0 after ?")
    elif change == "no activ fill":
        counts = counts.replace("fill 1/22 before 0 after 223", "fill 1/22 before 0 after 0")
    elif change == "top metal lost":
        counts = "\n".join(line for line in counts.splitlines() if not line.startswith("fill 126/"))
    else:
        counts = counts.replace("fill 134/22 before 42 after 42", "fill 134/22 before 42 after 80")
    with pytest.raises(seq_flow.FlowError) as error:
        seq_flow.filler_result(filler_log, counts)
    print(error.value)


def test_every_density_is_read():
    found = seq_flow.densities((CASES / "seq_flow_density.log").read_text())
    assert list(found) == seq_flow.DENSITY_LAYERS
    assert found["Activ"][0] == pytest.approx(32.69)
    assert found["Metal5"][0] == pytest.approx(34.99)
    assert found["GatPoly"][1] == "Min = 15.00%"


@pytest.mark.parametrize("change", ["missing layer", "garbled value", "empty log"])
def test_missing_or_garbled_density_fails(change):
    text = (CASES / "seq_flow_density.log").read_text()
    if change == "missing layer":
        text = "\n".join(line for line in text.splitlines() if "Metal3 " not in line)
    elif change == "garbled value":
        text = text.replace("Density % = 27.37%", "Density % = 27..37%")
    else:
        text = ""
    with pytest.raises(seq_flow.FlowError) as error:
        seq_flow.densities(text)
    print(error.value)
