"""Tests of the datasheet's readers"""

import hashlib
import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = CASES / "datasheet_run"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def copy_run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


# Known answers

def test_spec_rows_are_found_by_name():
    run = datasheet.read_run(RUN, datasheet.CONFIG)
    print(run.commit, run.row("read_fast"))
    assert run.kind() == "signoff run"
    assert run.report["verdict"] == "OPEN"
    assert float(run.row("read_fast")["Worst"]) == pytest.approx(4.2077)
    assert float(run.row("hold_snm")["Worst"]) == pytest.approx(279.46)
    assert run.row("standby")["Where"] == "fast vdd=1.05"
    assert run.row("standby")["Unit"] == "uA"


def test_unmeasured_and_absent_rows_are_not_characterised():
    run = datasheet.read_run(RUN, datasheet.CONFIG)
    assert run.row("logic_bench") is None
    assert run.row("read_eco") is None
    with pytest.raises(datasheet.DatasheetError):
        run.row("no_such_row")


def test_values_are_read_as_numbers():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    read = [entry["value"] for entry in values if entry["row"] == "read_fast"]
    assert read == [pytest.approx(4.2077), pytest.approx(4.1684)]
    assert values[2]["where"] == "fast vdd=0.95, 3sigma of 30 samples"


def test_bench_run_conditions_and_figures():
    (bench_run,) = datasheet.bench_runs(RUN, "access_fast")
    print(bench_run)
    assert (bench_run.process, bench_run.supply, bench_run.temp, bench_run.seed) == ("ss", 1.08, 0.0, 1)
    assert datasheet.figure_of(bench_run, "t_access_ns") == pytest.approx(4.2077)
    assert datasheet.figure_of(bench_run, "bit_errors") == 0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_of(bench_run, "idd_ua")


def test_economy_deck_takes_its_supply_from_vdd_eco(tmp_path):
    folder = copy_run(tmp_path) / "spec" / "access_fast" / "slow_temp_0.0_vdd_1.08"
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace(".param supply={vdd}", ".param supply={vdd_eco}"))
    assert datasheet.read_bench_run(folder).supply == 0.95


def test_clock_times_of_a_deck():
    # CLK rises at 5.05 and 15.05 ns and falls at 9.05 ns; CEN falls at 12.05 ns
    deck = (RUN / "spec" / "access_fast" / "slow_temp_0.0_vdd_1.08" / "run.sp").read_text()
    clock = datasheet.clock_timing(deck)
    print(clock)
    assert clock["mode"] == "fast"
    assert clock["period"] == pytest.approx(10.0)
    assert clock["high"] == pytest.approx(4.0)
    assert clock["low"] == pytest.approx(6.0)
    assert clock["setup"] == pytest.approx(3.0)
    assert clock["hold"] == pytest.approx(7.0)


def test_flow_figures_of_the_seq_flow_run():
    flow = datasheet.flow_figures(RUN)
    assert flow["figures"]["reset_recovery_ns"] == pytest.approx(0.814)
    assert flow["recovery_constraint"] == 1.0
    assert flow["corners"] == {"slow": (0.186, 0.522), "fast": (0.141, 0.225)}


def test_input_setup_and_hold_from_sta():
    # the search's own figures, and the failing path behind each, past a path that is met
    timing = datasheet.input_timing_from_log((CASES / "datasheet_sta_inputs.log").read_text())
    print(timing)
    assert timing["setup"] == pytest.approx(2.9808, abs=1e-4)
    assert timing["hold"] == pytest.approx(-0.5219, abs=1e-4)
    assert timing["setup_path"] == "u_access_latch to u_write_arm"
    assert timing["hold_path"] == "CEN to u_access_latch"
    assert (timing["worst_setup"], timing["worst_hold"]) == (pytest.approx(0.186, abs=1e-3),
                                                           pytest.approx(0.5219, abs=1e-4))


@pytest.mark.parametrize("order", [1, -1])
def test_worse_failing_path_is_picked_in_either_order(order):
    blocks = ["Startpoint: A[1] (input port)\nEndpoint: A_L[1] (flip-flop)\n  -0.0100   slack (VIOLATED)\n",
              "Startpoint: CEN (input port)\nEndpoint: u_access_latch (latch)\n  -0.0300   slack (VIOLATED)\n"]
    text = "== input hold path\n" + "\n".join(blocks[::order])
    assert datasheet.failing_path(text, "input hold path") == "CEN to u_access_latch"


def test_sta_setting_of_the_constraints(tmp_path):
    sdc = tmp_path / "block.sdc"
    sdc.write_text("set_clock_uncertainty -setup 1.0 -rise_from [get_clocks clk]\nset_timing_derate -late 1.05\n")
    assert datasheet.sta_setting(sdc) == (" with its constraints' 5 % derate and 1 ns of setup uncertainty "
                                          "between opposite clock edges")
    sdc.write_text("set_timing_derate -late 1.05\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sta_setting(sdc)


def test_inputs_commit_names_differing_files():
    path = "benches/hold_snm.sp"
    content = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=ROOT, capture_output=True, check=True).stdout
    digest = hashlib.sha256(content).hexdigest()
    commit, differing = datasheet.inputs_commit({path: digest, "build/netlist/bitcell.spice": "0" * 64})
    assert commit and differing == []
    commit, differing = datasheet.inputs_commit({path: "0" * 64})
    assert differing == [path]


def test_square_is_the_measured_snm():
    # Ramps from 0.3 to 0.5 V and from 0.4 to 0.6 V give lobes of unequal size
    axis = -0.05 + 0.001 * np.arange(1101)
    first = np.clip((0.5 - axis) / 0.2, 0.0, 1.0)
    second = np.clip((0.6 - axis) / 0.2, 0.0, 1.0)
    x, y, side = datasheet.snm_square(axis, first, axis, second)
    print(x, y, side)
    assert side == pytest.approx(datasheet.snm.hold_snm(axis, first, axis, second), abs=1e-12)
    # one end of the square's diagonal lies on each curve
    on_first = np.interp(x, axis, first), np.interp(y + side, axis, second)
    on_second = np.interp(x + side, axis, first), np.interp(y, axis, second)
    assert (on_first == pytest.approx((y, x + side), abs=2e-3)
            or on_second == pytest.approx((y + side, x), abs=2e-3))


# Missing and garbled inputs

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(tmp_path / "nothing", datasheet.CONFIG)


def test_missing_table_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(folder, datasheet.CONFIG)


def test_run_without_report_or_record_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="command and commit are unknown"):
        datasheet.read_run(folder, datasheet.CONFIG)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("| 4.2077 | ns |", "| 4.2O77 | ns |"),
    lambda text: text.replace("| met on the schematic |\n", "|\n", 1),
    lambda text: text.replace("| Row | Limit |", "| Row | Bound |"),
    lambda text: text.replace("|---|---|", "| x | y |", 1),
    lambda text: text.replace("| Hold SNM", "Hold SNM"),
])
def test_garbled_table_fails(tmp_path, garble):
    folder = copy_run(tmp_path)
    path = folder / "spec" / "table.md"
    path.write_text(garble(path.read_text()))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(folder, datasheet.CONFIG)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("4.1684", "fast"),
    lambda text: text.replace("row,where,value", "row,place,value"),
    lambda text: text.replace(",uA,schematic", ",uA"),
])
def test_garbled_values_fail(tmp_path, garble):
    folder = copy_run(tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(folder, datasheet.CONFIG)


@pytest.mark.parametrize("text", ['{"name": "potbuf", "checks": {}, "inputs": {}}', "verdict: OPEN"])
def test_garbled_report_fails(tmp_path, text):
    folder = copy_run(tmp_path)
    (folder / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(folder, datasheet.CONFIG)


def test_stopped_simulation_fails(tmp_path):
    folder = copy_run(tmp_path) / "spec" / "access_fast" / "slow_temp_0.0_vdd_1.08"
    log = folder / "run.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 1.63086e-07\n" + log.read_text())
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_bench_run(folder)


def test_deck_without_run_line_fails(tmp_path):
    folder = copy_run(tmp_path) / "spec" / "access_fast" / "slow_temp_0.0_vdd_1.08"
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().split("\n", 1)[1])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_bench_run(folder)


def test_flow_log_without_recovery_fails(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "spec" / "seq_flow" / "typ" / "command.log"
    log.write_text(log.read_text().replace("reset_recovery_ns = 0.8140\n", ""))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_figures(folder)


def test_sta_log_without_input_paths_fails():
    text = (CASES / "datasheet_sta_inputs.log").read_text()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.input_timing_from_log(text.split("== input hold")[0])


def test_garbled_record_fails(tmp_path):
    (tmp_path / datasheet.STAMP).write_text(json.dumps({"command": "signoff sim"}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_stamp(tmp_path)


def test_load_of_a_deck():
    deck = "Xin_clk CLK edge_clk VBUF 0 sg13g2_buf_1\nXload_q0 qload0 Q0 VBUF 0 sg13g2_buf_1\nCwire_q0 Q0 0 5.0f\n"
    assert datasheet.bench_load(deck) == {"driver": "sg13g2_buf_1", "receiver": "sg13g2_buf_1", "wire_ff": 5.0}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_load(deck.replace("Cwire_q0", "Cwire_q1"))


def test_worse_read_temperature():
    run = datasheet.read_run(RUN, datasheet.CONFIG)
    assert datasheet.worse_access_temperature(run) == 0.0
    run.values = [dict(entry, value=5.0) if "temp=85" in entry["where"] else entry for entry in run.values]
    assert datasheet.worse_access_temperature(run) == 85.0


@pytest.mark.parametrize("cells, words", [
    ("* column, extracted by Magic\n.subckt column A\n.ends\n* replica\n.subckt replica A\n.ends\n",
     "extracted column, other blocks from their schematics"),
    ("* sg13g2_buf_1, extracted by Magic\n.subckt sg13g2_buf_1 X A\n.ends\n"
     "* column, extracted by Magic\n.subckt column A\n.ends\n", "extracted layout of the column"),
    ("* sg13g2_buf_1\n.subckt sg13g2_buf_1 X A\n.ends\n* bitcell\n.subckt bitcell A\n.ends\n", "schematic"),
])
def test_provenance_from_the_cells_of_a_run(tmp_path, cells, words):
    folder = tmp_path / "spec" / "bench" / "typ"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    assert datasheet.provenance(tmp_path, "bench") == words
    assert datasheet.provenance(tmp_path, "other") == "no run"


def test_provenance_of_the_model_benches(tmp_path):
    assert datasheet.provenance(tmp_path, "model") == "real-number model, against transistors with the extracted column"
    assert datasheet.provenance(tmp_path, "model_margin") == ("real-number model, fitted to block runs on the "
                                                             "extracted column")


def test_flow_folder_without_its_log_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "spec" / "seq_flow" / "typ" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_figures(folder)
    assert datasheet.flow_figures(tmp_path) is None
