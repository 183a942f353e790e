"""Tests of the march bench's parsing, parameters and cell delays"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import march_bench as march  # noqa: E402
import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402
import seq_reset  # noqa: E402

NS = 1e-9
GOOD_LOG = (CASES / "march_testbench_good.log").read_text()


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# Testbench log

def test_good_log_gives_its_figures():
    results = march.parse_march_log(GOOD_LOG, "fast")
    print(results)
    assert results["march_failures"] == 0
    assert results["walking_reads"] == 256
    assert results["access_ns"] == pytest.approx(2.578)
    assert results["precharge_margin_ns"] == pytest.approx(0.1423)
    assert results["strobe_width_ns"] == pytest.approx(0.63)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tb_march finished\n", ""), "did not finish"),
    (lambda text: text.replace("result fast access_ns 2.5780", "result fast access_ns 2.57.80"), "cannot parse"),
    (lambda text: text.replace("result fast march_failures 0", "result fast march_failures"), "cannot parse"),
    (lambda text: text.replace("result fast write_margin_ns 2.6501\n", ""), "no write_margin_ns"),
    (lambda text: text.replace("result fast walking_reads 256", "result fast walking_reads 255"), "not 256"),
    (lambda text: text.replace("result fast march_failures 0", "result fast march_failures 0.5"), "march_failures"),
    (lambda text: text.replace("result fast march_failures 0", "result fast march_failures -1"), "march_failures"),
    (lambda text: text.replace("result fast strobe_margin_ns 0.4188", "result fast strobe_margin_ns nan"), "nan"),
    (lambda text: text + "result fast access_ns 2.5780\n", "given twice"),
    (lambda text: text.replace("delays annotated from", "no delays from"), "no delays were annotated"),
    (lambda text: "SDF ERROR: no cell u_window\n" + text, "SDF ERROR"),
    (lambda text: text + "error the testbench lost its clock\n", "lost its clock"),
    (lambda text: "", "no delays were annotated"),
])
def test_garbled_or_short_log_fails(change, message):
    with pytest.raises(march.BenchError, match=message):
        march.parse_march_log(change(GOOD_LOG), "fast")


def test_log_of_the_other_mode_fails():
    with pytest.raises(march.BenchError, match="cannot parse"):
        march.parse_march_log(GOOD_LOG, "eco")


def test_missing_log_fails(tmp_path):
    image = tmp_path / "none.vvp"
    with pytest.raises(seq_reset.CheckError):
        march.run_testbench(tmp_path, image, "fast", tmp_path / "none.sdf")


# Figures

def mode_results(march_failures, precharge_margin, window_ns, unseen_strobe=False):
    results = march.parse_march_log(GOOD_LOG, "fast")
    results["march_failures"] = march_failures
    results["precharge_margin_ns"] = precharge_margin
    results["wwl_window_ns"] = window_ns
    if unseen_strobe:
        results["strobe_margin_ns"] = 1e30
    return results


PATHS = {"fast": {"t_clk_rwl_en": 0.76 * NS, "t_strobe_width": 0.63 * NS, "t_wwl_window": 2.95 * NS},
         "eco": {"t_clk_rwl_en": 0.76 * NS, "t_strobe_width": 0.63 * NS, "t_wwl_window": 2.95 * NS}}


@pytest.mark.parametrize("first, second", [("fast", "eco"), ("eco", "fast")])
def test_figures_add_failures_and_take_the_worse_mode(first, second):
    results = {first: mode_results(3, 0.05, 2.95), second: mode_results(4, 0.30, 3.54)}
    values = march.figures(results, PATHS)
    print(values)
    assert values["failures"] == 7
    assert values["walking_failures"] == 0
    assert values["precharge_margin_ns"] == pytest.approx(0.05)
    assert values["sequencer_error_pct"] == pytest.approx(20.0)


def test_unseen_margin_is_left_out():
    results = {"fast": mode_results(0, 0.1, 2.95, unseen_strobe=True),
               "eco": mode_results(0, 0.1, 2.95, unseen_strobe=True)}
    assert "strobe_margin_ns" not in march.figures(results, PATHS)


# Parameters

def block_fits(scale=1.0):
    return {
        "decoder": {"t_decode": 0.33e-9 * scale},
        "column": {"vdd": 1.2, "v_pre": 1.28, "v_trip": 0.44, "i_cell": 47e-6 * scale, "c_bl": 42e-15,
                   "t_strobe_q_fall": 0.24e-9, "t_strobe_q_rise": 0.32e-9},
        "cell_write": {"t_write": 0.3e-9},
        "replica": {"t_replica": 1.2e-9},
        "precharge": {"t_restore": 0.17e-9, "t_replica_restore": 0.21e-9, "t_done_release": 0.62e-9},
    }


def test_parameters_in_model_units():
    parameters = march.array_parameters({"fast": block_fits(), "eco": block_fits(2.0)})
    print(parameters)
    assert len(parameters) == 2 * len(march.ARRAY_PARAMETERS)
    assert parameters["C_BL_FF_FAST"] == pytest.approx(42.0)
    assert parameters["I_CELL_UA_FAST"] == pytest.approx(47.0)
    assert parameters["I_CELL_UA_ECO"] == pytest.approx(94.0)
    assert parameters["T_DECODE_NS_ECO"] == pytest.approx(0.66)
    assert parameters["T_RESTORE_NS_FAST"] == pytest.approx(0.17)
    assert parameters["V_TRIP_FAST"] == pytest.approx(0.44)


def test_parameters_without_a_fit_fail():
    fits = {"fast": block_fits(), "eco": block_fits()}
    del fits["eco"]["precharge"]
    with pytest.raises(march.BenchError, match="eco mode: no fitted t_restore"):
        march.array_parameters(fits)


def test_parameters_that_are_not_positive_fail():
    fits = {"fast": block_fits(), "eco": block_fits()}
    fits["fast"]["decoder"]["t_decode"] = -0.1e-9
    with pytest.raises(march.BenchError, match="t_decode"):
        march.array_parameters(fits)


def test_parameter_file_lists_every_override_once(tmp_path):
    parameters = march.array_parameters({"fast": block_fits(), "eco": block_fits()})
    path = tmp_path / "march_params.svh"
    march.write_parameter_file(parameters, path, "typ")
    lines = path.read_text().splitlines()
    assert "Generated by scripts/march_bench.py" in lines[1]
    assert lines[3] == "`define POTBUF_ARRAY_PARAMETERS \\"
    overrides = lines[4:]
    assert len(overrides) == len(parameters)
    assert all(line.endswith(", \\") for line in overrides[:-1])
    assert overrides[-1] == "  .V_TRIP_FAST(0.44)"


def test_economy_scale_is_the_mean_ratio():
    paths = {"fast": {"t_clk_rwl_en": 1.0e-9, "t_strobe_width": 0.5e-9},
             "eco": {"t_clk_rwl_en": 1.5e-9, "t_strobe_width": 0.8e-9}}
    assert march.economy_scale(paths) == pytest.approx(1.55)


@pytest.mark.parametrize("eco_enable", [0.0, 10e-9])
def test_economy_scale_out_of_reason_fails(eco_enable):
    paths = {"fast": {"t_clk_rwl_en": 1.0e-9, "t_strobe_width": 0.5e-9},
             "eco": {"t_clk_rwl_en": eco_enable, "t_strobe_width": 0.8e-9}}
    with pytest.raises(march.BenchError):
        march.economy_scale(paths)


NETLIST = """.subckt row_driver PLO PHI RWL_EN WWL_EN CUT_EN RWL WWL WWLB VDD VSS
XMP1 A RWL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN1 A RWL_EN B VSS sg13_lv_nmos w=1.0u l=0.13u
XMP2 C CUT_EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN2 C CUT_EN D VSS sg13_lv_nmos w=2.0u l=0.13u
.ends
"""


def test_output_loads_scale_the_cut_by_its_gate_area():
    ports = {(cell, port): 1e-15 for cell, port, _, _ in model_bench.GATE_PORTS}
    ports[("row_driver", "RWL_EN")] = 2e-15
    wiring = {name: 0.0 for name in ("RWL", "WWL", "WWLB", "PRE_B", "SEN_B", "WE", "STROBE", "D")}
    loads = march.output_loads(ports, wiring, NETLIST)
    ratio = fit.gate_load(NETLIST, "row_driver", "CUT_EN") / fit.gate_load(NETLIST, "row_driver", "RWL_EN")
    print({port: value / 1e-15 for port, value in loads.items()}, ratio)
    assert 1.5 < ratio < 2.5
    assert loads["WWL_EN"] == pytest.approx(16 * 2e-15 + march.PHASE_WIRE_FF * 1e-15)
    assert loads["CUT_EN"] == pytest.approx(16 * 2e-15 * ratio + march.PHASE_WIRE_FF * 1e-15)
    assert loads["RWL_EN"] == pytest.approx(loads["WWL_EN"] + 1e-15)
    assert loads["PRE_B"] == pytest.approx(16 * 1e-15 + march.PHASE_WIRE_FF * 1e-15)


# Block fits

def precharge_waves(plan, supply=1.2, tau=0.08 * NS, replica_tau=0.1 * NS, release=0.6 * NS):
    """Bitlines that restore from 0 V with known time constants once their enables fall at half supply."""
    time = np.arange(0, plan["t_stop"], 2e-12)
    enable = plan["t_restore"] + 0.05 * NS
    pre_b = supply - ramp(time, enable - 0.05 * NS, enable + 0.05 * NS, 0, supply)
    pre_b[time > plan["t_restore_end"]] = supply
    restoring = np.clip(time - enable, 0, None)
    bitline = np.where(time < enable, 0.0, supply * (1 - np.exp(-restoring / tau)))
    replica = np.where(time < enable, 0.0, supply * (1 - np.exp(-restoring / replica_tau)))
    done = supply - ramp(time, enable + release - 0.05 * NS, enable + release + 0.05 * NS, 0, supply)
    done[time < plan["t_enable"] + 1.2 * NS] = 0.0
    return {"time": time, "vdd": np.full_like(time, supply), "pre_b": pre_b, "bl": bitline,
            "rpre_b": pre_b.copy(), "rbl": replica, "done": done}


def test_precharge_fit_known_restore():
    plan = march.precharge_plan(model_bench.MODES["fast"])
    result = march.fit_precharge(precharge_waves(plan), plan)
    print({name: value / NS for name, value in result.items()})
    assert result["t_restore"] == pytest.approx(0.08 * NS * math.log(10), rel=2e-3)
    assert result["t_replica_restore"] == pytest.approx(0.1 * NS * math.log(10), rel=2e-3)
    assert result["t_done_release"] == pytest.approx(0.6 * NS, abs=3e-12)


def test_precharge_fit_fails_on_a_bitline_left_high():
    plan = march.precharge_plan(model_bench.MODES["fast"])
    waves = precharge_waves(plan)
    waves["bl"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(fit.FitError, match="not at 0 V"):
        march.fit_precharge(waves, plan)


def test_precharge_fit_fails_without_done():
    plan = march.precharge_plan(model_bench.MODES["eco"])
    waves = precharge_waves(plan)
    waves["done"] = np.zeros_like(waves["time"])
    with pytest.raises(fit.FitError, match="DONE was not high"):
        march.fit_precharge(waves, plan)


def sequencer_waves(plan, supply=1.2, with_done=True):
    """RWL_EN 0.75 ns and RWL 1.08 ns after CLK, a 0.62 ns STROBE and a 2.9 ns write window."""
    time = np.arange(0, plan["t_stop"], 5e-12)
    half = 0.05 * NS

    def pulse(rise, fall):
        return ramp(time, rise - half, rise + half, 0, supply) - ramp(time, fall - half, fall + half, 0, supply)

    write, read, high = plan["t_write"], plan["t_read"], plan["t_high"]
    strobe = read + (2.2 * NS if with_done else 0.6 * NS)
    return {"time": time, "vdd": np.full_like(time, supply),
            "clk": pulse(write, write + high) + pulse(read, read + high),
            "rwl_en": pulse(read + 0.75 * NS, read + 2.3 * NS),
            "rwl15": pulse(read + 1.08 * NS, read + 2.6 * NS),
            "strobe": pulse(strobe, strobe + 0.62 * NS),
            "wwl15": pulse(write + 2.0 * NS, write + 4.9 * NS)}


@pytest.mark.parametrize("with_done", [True, False])
def test_sequencer_paths_known_delays(with_done):
    plan = model_bench.sequencer_plan(model_bench.MODES["fast"])
    result = march.fit_sequencer_paths(sequencer_waves(plan, with_done=with_done), plan)
    print({name: value / NS for name, value in result.items()})
    assert result["t_clk_rwl_en"] == pytest.approx(0.75 * NS, abs=2e-12)
    assert result["t_decode"] == pytest.approx(0.33 * NS, abs=2e-12)
    assert result["t_strobe_width"] == pytest.approx(0.62 * NS, abs=2e-12)
    assert result["t_wwl_window"] == pytest.approx(2.9 * NS, abs=2e-12)


def test_sequencer_paths_fail_on_a_word_line_before_its_enable():
    plan = model_bench.sequencer_plan(model_bench.MODES["fast"])
    waves = sequencer_waves(plan)
    waves["rwl15"], waves["rwl_en"] = waves["rwl_en"], waves["rwl15"]
    with pytest.raises(fit.FitError, match="before RWL_EN"):
        march.fit_sequencer_paths(waves, plan)


# Cell delays

SDF = """(DELAYFILE
 (CELL
  (CELLTYPE "sg13g2_nand3b_1")
  (INSTANCE u_strobe_gate)
  (DELAY
   (ABSOLUTE
   (IOPATH A_N Y (0.0000) (0.0000))
   (IOPATH B Y (0.0907) (0.2030))
   (IOPATH RESET_B Q () (0.2451))
   )
  )
 )
)
"""


def test_scaled_sdf_scales_every_delay():
    scaled = march.scaled_sdf(SDF, 2.0)
    print(scaled)
    assert "(IOPATH B Y (0.1814) (0.4060))" in scaled
    assert "(IOPATH RESET_B Q () (0.4902))" in scaled
    assert "(IOPATH A_N Y (0.0000) (0.0000))" in scaled


def test_scaled_sdf_refuses_a_line_it_cannot_read():
    with pytest.raises(march.BenchError, match="cannot scale"):
        march.scaled_sdf(SDF.replace("(IOPATH B Y (0.0907) (0.2030))", "(IOPATH B Y (0.0907::0.1))"), 1.5)
    with pytest.raises(march.BenchError, match="no IOPATH"):
        march.scaled_sdf("(DELAYFILE\n)\n", 1.5)


RAW_SDF = """ (CELL
  (CELLTYPE "sg13g2_nand3b_1")
  (INSTANCE u_strobe_gate)
  (DELAY
   (ABSOLUTE
    (IOPATH A_N Y (0.0000::0.0000))
    (IOPATH B Y (0.0727::0.0907) (0.1622::0.2030))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dllrq_1")
  (INSTANCE u_access_latch)
  (DELAY
   (ABSOLUTE
    (IOPATH RESET_B Q (0.0986::0.1035))
   )
  )
 )
"""


def test_completed_sdf_fills_loop_arcs_and_one_triple_arcs():
    filled = march.completed_sdf(RAW_SDF, {("u_strobe_gate", "A_N", "Y"): {"rise": 0.1318, "fall": 0.2342}})
    print(filled)
    assert "(IOPATH A_N Y (0.1318) (0.2342))" in filled
    assert "(IOPATH B Y (0.0727::0.0907) (0.1622::0.2030))" in filled
    assert "(IOPATH RESET_B Q (0.0986::0.1035) (0.0986::0.1035))" in filled


def test_completed_sdf_without_the_loop_arc_fails():
    with pytest.raises(march.BenchError, match="u_write_done A Y"):
        march.completed_sdf(RAW_SDF, {("u_write_done", "A", "Y"): {"rise": 0.05, "fall": 0.07}})


def test_loop_arcs_of_named_cells_only():
    report = (CASES / "march_disabled_edges.log").read_text()
    arcs = march.loop_arcs(report, {"u_arm_clear", "u_strobe_gate", "u_write_done", "u_write_end"})
    assert arcs == [("u_arm_clear", "A", "Y"), ("u_strobe_gate", "A_N", "Y"), ("u_write_done", "A", "Y"),
                    ("u_write_end", "A0", "X"), ("u_write_end", "A1", "X")]


def test_dcalc_report_gives_rise_and_fall():
    delays = march.dcalc_delays((CASES / "march_dcalc_good.log").read_text())
    assert delays == {"rise": pytest.approx(0.0655), "fall": pytest.approx(0.0344)}


def test_dcalc_report_with_one_edge_fails():
    with pytest.raises(march.BenchError, match="no rise and fall"):
        march.dcalc_delays((CASES / "march_dcalc_one_edge.log").read_text())


# Bench

def test_bench_outside_the_signoff_command_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "march_bench.py")], capture_output=True,
                            text=True, env=environment, timeout=60)
    print(result.stdout)
    assert result.returncode != 0
    assert "not run by the sign-off command" in result.stdout
    assert " = " not in result.stdout
