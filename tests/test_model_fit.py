"""Tests of the real-number model fit and bench figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

NS = 1e-9


def ramp(time, start, stop, low, high):
    """Linear edge from low at start to high at stop, flat outside."""
    return np.interp(time, [start, stop], [low, high])


def pulse(time, rise, fall, low=0.0, high=1.2, edge=0.1 * NS):
    return ramp(time, rise, rise + edge, low, high) - ramp(time, fall, fall + edge, 0.0, high - low)


# Crossings and integrals

def test_ramp_crossing_at_known_time():
    # 0 to 1.2 V from 1 to 2 ns: half supply at 1.5 ns, 0.3 V at 1.25 ns
    time = np.linspace(0, 3 * NS, 301)
    wave = ramp(time, 1 * NS, 2 * NS, 0.0, 1.2)
    print("crossings", fit.crossing(time, wave, 0.6, "rise"), fit.crossing(time, wave, 0.3, "rise"))
    assert fit.crossing(time, wave, 0.6, "rise") == pytest.approx(1.5 * NS, abs=1e-15)
    assert fit.crossing(time, wave, 0.3, "rise") == pytest.approx(1.25 * NS, abs=1e-15)


def test_falling_ramp_has_no_rising_crossing():
    time = np.linspace(0, 3 * NS, 301)
    wave = ramp(time, 1 * NS, 2 * NS, 1.2, 0.0)
    assert fit.crossing(time, wave, 0.6, "fall") == pytest.approx(1.5 * NS, abs=1e-15)
    with pytest.raises(fit.FitError, match="no rise"):
        fit.crossing(time, wave, 0.6, "rise")


def test_crossing_after_skips_the_earlier_edge():
    time = np.linspace(0, 10 * NS, 1001)
    wave = pulse(time, 1 * NS, 3 * NS) + pulse(time, 6 * NS, 8 * NS)
    assert fit.crossing(time, wave, 0.6, "rise") == pytest.approx(1.05 * NS, abs=1e-14)
    assert fit.crossing(time, wave, 0.6, "rise", after=2 * NS) == pytest.approx(6.05 * NS, abs=1e-14)
    with pytest.raises(fit.FitError):
        fit.crossing(time, wave, 0.6, "rise", after=2 * NS, before=5 * NS)


def test_rc_discharge_gives_its_capacitance_and_trip_time():
    # 30 fF through 20 kohm from 1.2 V: the charge into ground over a window is C times the swing
    capacitance, resistance, start = 30e-15, 20e3, 1.2
    tau = resistance * capacitance
    time = np.linspace(0, 5 * tau, 20001)
    bitline = start * np.exp(-time / tau)
    current = bitline / resistance
    trip = fit.crossing(time, bitline, 0.4, "fall")
    print(f"trip {trip / NS:.5f} ns, tau {tau / NS:.5f} ns")
    assert trip == pytest.approx(tau * np.log(start / 0.4), rel=1e-4)
    charge = fit.integral(time, current, 0.0, trip)
    assert charge / (start - 0.4) == pytest.approx(capacitance, rel=1e-4)
    assert fit.mean_between(time, current, 0.0, trip) == pytest.approx(charge / trip, rel=1e-12)


def test_integral_window_outside_the_run_fails():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(fit.FitError, match="inside the run"):
        fit.integral(time, np.ones_like(time), 0.5 * NS, 2 * NS)


# Block fits on waveforms with known answers

def column_waves(plan, supply=1.2, trip_ns=0.6):
    """A column run: trip 0.6 ns after the word line, bitline 1.28 to 0.44 V, 40 uA cell, 0.2/0.3 ns latch."""
    time = np.arange(0, plan["t_stop"], 2e-12)
    half_edge = 0.05 * NS
    word_zero = plan["t_rwl_zero"] + half_edge
    rwl15 = (pulse(time, plan["t_rwl_zero"], plan["t_end_zero"], high=supply)
             + pulse(time, plan["t_current_on"], plan["t_current_off"], high=supply))
    rwl0 = pulse(time, plan["t_rwl_one"], plan["t_end_one"], high=supply)
    strobe = (pulse(time, plan["t_strobe_zero"], plan["t_strobe_zero"] + plan["t_width"], high=supply)
              + pulse(time, plan["t_strobe_one"], plan["t_strobe_one"] + plan["t_width"], high=supply))
    trip = word_zero + trip_ns * NS
    bitline = np.full_like(time, supply)
    falling = (time >= word_zero) & (time < plan["t_read_one"])
    bitline[time < word_zero] = 1.28
    bitline[falling] = 1.28 - (1.28 - 0.44) * (time[falling] - word_zero) / (trip_ns * NS)
    sense = pulse(time, trip - half_edge, plan["t_read_one"], high=supply)
    strobe_zero = plan["t_strobe_zero"] + half_edge
    strobe_one = plan["t_strobe_one"] + half_edge
    q = (supply - ramp(time, strobe_zero + 0.2 * NS - half_edge, strobe_zero + 0.2 * NS + half_edge, 0, supply)
         + ramp(time, strobe_one + 0.3 * NS - half_edge, strobe_one + 0.3 * NS + half_edge, 0, supply))
    current = np.full_like(time, 0.1e-6)
    reading = (time > plan["t_current_on"] + 0.2 * NS) & (time < plan["t_current_off"])
    current[reading] = 40.1e-6
    return {"time": time, "vdd": np.full_like(time, supply), "rwl15": rwl15, "rwl0": rwl0, "bl": bitline,
            "sb": sense, "strobe": strobe, "q": q, "i_vss": current}


def test_column_fit_known_answer():
    plan = model_bench.column_plan(model_bench.MODES["fast"])
    result = fit.fit_column(column_waves(plan), plan)
    print({name: f"{value:.5g}" for name, value in result.items()})
    assert result["i_cell"] == pytest.approx(40e-6, rel=1e-3)
    assert result["t_bl"] == pytest.approx(0.6 * NS, rel=1e-3)
    assert result["v_pre"] == pytest.approx(1.28, abs=1e-3)
    assert result["v_trip"] == pytest.approx(0.44, abs=2e-3)
    assert result["c_bl"] == pytest.approx(40e-6 * 0.6 * NS / (1.28 - 0.44), rel=5e-3)
    assert result["t_strobe_q_fall"] == pytest.approx(0.2 * NS, abs=2e-12)
    assert result["t_strobe_q_rise"] == pytest.approx(0.3 * NS, abs=2e-12)


def test_column_fit_fails_when_the_strobe_beats_the_trip():
    plan = model_bench.column_plan(model_bench.MODES["fast"])
    waves = column_waves(plan)
    late = plan["t_strobe_zero"] + 0.2 * NS
    waves["sb"] = pulse(waves["time"], late, plan["t_read_one"])
    with pytest.raises(fit.FitError, match="before the sense trip"):
        fit.fit_column(waves, plan)


def test_column_fit_fails_on_an_unsettled_current():
    plan = model_bench.column_plan(model_bench.MODES["fast"])
    waves = column_waves(plan)
    window = (waves["time"] > plan["t_current_off"] - 0.3 * NS) & (waves["time"] < plan["t_current_off"])
    waves["i_vss"][window] = 60e-6
    with pytest.raises(fit.FitError, match="not settled"):
        fit.fit_column(waves, plan)


def sequencer_waves(plan, supply=1.2):
    """Known delays: RWL_EN 1.3 ns and RWL 1.5 ns after CLK, STROBE 0.3 ns after DONE, WWL 2.5 on and 1.6 off."""
    time = np.arange(0, plan["t_stop"], 5e-12)
    half = 0.05 * NS
    write, read, high = plan["t_write"], plan["t_read"], plan["t_high"]
    done = read + plan["t_done"]
    clock = (pulse(time, plan["t_reset"] - half, plan["t_reset"] + high - half, high=supply)
             + pulse(time, write - half, write + high - half, high=supply)
             + pulse(time, read - half, read + high - half, high=supply))
    return {
        "time": time, "vdd": np.full_like(time, supply), "clk": clock,
        "rwl_en": pulse(time, read + 1.3 * NS - half, done + 0.5 * NS, high=supply),
        "rwl15": pulse(time, read + 1.5 * NS - half, done + 0.6 * NS, high=supply),
        "done": pulse(time, done - half, done + 1.5 * NS, high=supply),
        "strobe": pulse(time, done + 0.3 * NS - half, done + 0.9 * NS - half, high=supply),
        "wwl15": pulse(time, write + 2.5 * NS - half, write + 5.5 * NS - half, high=supply),
        "wwlb15": supply - pulse(time, write + 2.0 * NS - half, write + 5.8 * NS - half, high=supply),
    }


def test_sequencer_fit_known_answer():
    plan = model_bench.sequencer_plan(model_bench.MODES["fast"])
    result = fit.fit_sequencer(sequencer_waves(plan), plan)
    print({name: f"{value / NS:.4f} ns" for name, value in result.items()})
    assert result["t_clk_rwl_en"] == pytest.approx(1.3 * NS, abs=1e-12)
    assert result["t_clk_rwl"] == pytest.approx(1.5 * NS, abs=1e-12)
    assert result["t_done_strobe"] == pytest.approx(0.3 * NS, abs=1e-12)
    assert result["t_strobe_width"] == pytest.approx(0.6 * NS, abs=1e-12)
    assert result["t_clk_wwl"] == pytest.approx(2.5 * NS, abs=1e-12)
    assert result["t_wwl_window"] == pytest.approx(3.0 * NS, abs=1e-12)
    assert result["t_cut_lead"] == pytest.approx(0.5 * NS, abs=1e-12)
    assert result["t_cut_lag"] == pytest.approx(0.3 * NS, abs=1e-12)


def test_sequencer_fit_fails_when_done_comes_before_the_word_line():
    plan = model_bench.sequencer_plan(model_bench.MODES["fast"])
    waves = sequencer_waves(plan)
    waves["rwl15"] = pulse(waves["time"], plan["t_read"] + plan["t_done"] + 0.2 * NS,
                           plan["t_read"] + plan["t_done"] + 1 * NS)
    with pytest.raises(fit.FitError, match="DONE rose before"):
        fit.fit_sequencer(waves, plan)


def test_reference_fit_known_answer():
    # read of 0: Q falls 3.0 ns after CLK; read of 1: Q rises 3.2 ns after CLK; trip 0.7 ns after RWL
    plan = model_bench.reference_plan(model_bench.MODES["fast"])
    time = np.arange(0, plan["t_stop"], 5e-12)
    half = 0.05 * NS
    zero, one = plan["t_read_zero"], plan["t_read_one"]
    waves = {
        "time": time, "vdd": np.full_like(time, 1.2),
        "clk": pulse(time, zero - half, zero + 4 * NS) + pulse(time, one - half, one + 4 * NS),
        "rwl15": pulse(time, zero + 1.5 * NS - half, zero + 3 * NS),
        "sb": pulse(time, zero + 2.2 * NS - half, zero + 4 * NS),
        "q": 1.2 - pulse(time, zero + 3.0 * NS - half, one + 3.2 * NS - half),
    }
    result = fit.fit_reference(waves, plan)
    print({name: f"{value / NS:.4f} ns" for name, value in result.items()})
    assert result["access_zero"] == pytest.approx(3.0 * NS, abs=1e-12)
    assert result["access_one"] == pytest.approx(3.2 * NS, abs=1e-12)
    assert result["access"] == pytest.approx(3.2 * NS, abs=1e-12)
    assert result["bitline"] == pytest.approx(0.7 * NS, abs=1e-12)


def test_cell_write_fit_known_answer():
    plan = model_bench.column_plan(model_bench.MODES["fast"])
    time = np.arange(0, plan["t_stop"], 5e-12)
    half = 0.05 * NS
    word_one = plan["t_write_one"] + 1 * NS
    word_zero = plan["t_write_zero"] + 1 * NS
    waves = {
        "time": time, "vdd": np.full_like(time, 1.2),
        "wwl_one": pulse(time, word_one - half, word_one + 3 * NS),
        "wwl_zero": pulse(time, word_zero - half, word_zero + 3 * NS),
        "qb_one": 1.2 - ramp(time, word_one + 0.35 * NS - half, word_one + 0.35 * NS + half, 0, 1.2),
        "qb_zero": ramp(time, word_zero + 0.15 * NS - half, word_zero + 0.15 * NS + half, 0, 1.2),
    }
    result = fit.fit_cell_write(waves, plan)
    print({name: f"{value / NS:.4f} ns" for name, value in result.items()})
    assert result["t_write_one"] == pytest.approx(0.35 * NS, abs=1e-12)
    assert result["t_write_zero"] == pytest.approx(0.15 * NS, abs=1e-12)
    assert result["t_write"] == pytest.approx(0.35 * NS, abs=1e-12)


# Mismatch sigma and gate loads

def test_relative_sigma_of_known_samples():
    currents = [40e-6, 44e-6] * 8
    sigma = np.std(currents, ddof=1) / 42e-6
    assert fit.relative_sigma(currents) == pytest.approx(sigma, rel=1e-12)
    # 2 uA about 42 uA, sample deviation 2 * sqrt(16 / 15)
    assert fit.relative_sigma(currents) == pytest.approx(0.04918, abs=1e-5)


@pytest.mark.parametrize("currents", [[40e-6] * 4, [40e-6] * 15 + [-40e-6], [40e-6] * 15 + [float("nan")]])
def test_relative_sigma_refuses_bad_samples(currents):
    with pytest.raises(fit.FitError):
        fit.relative_sigma(currents)


NETLIST = """\
.subckt demo A B VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=2
XMP1 Y A VDD VDD sg13_lv_pmos w=2u
+ l=130n ng=1 m=1
XMN2 Z B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""


def test_gate_load_from_device_sizes():
    # NMOS: 2 x 15.41 fF/um2 x 1 um x (0.5 + 2 x 0.0294) um; PMOS: 17.53 fF/um2 x 2 um x (0.13 + 2 x 0.0253) um
    expected = 2 * 15.413e-15 * 1.0 * (0.5 + 2 * 0.029423) + 17.525e-15 * 2.0 * (0.13 + 2 * 0.025254)
    load = fit.gate_load(NETLIST, "demo", "A")
    print(f"gate load on A {load * 1e15:.3f} fF")
    assert load == pytest.approx(expected, rel=1e-3)
    assert fit.gate_load(NETLIST, "demo", "B") == pytest.approx(15.413e-15 * 0.3 * (0.13 + 2 * 0.029423), rel=1e-3)


def test_port_loads_from_switched_charge():
    # 12.41 fC over 1.2 V; the STROBE edges differ by 19 %, inside the 20 % that is allowed
    ports = fit.read_ports(CASES / "model_ports_good.txt", [("precharge", "PRE_B"), ("sense", "STROBE")])
    print({key: f"{value * 1e15:.3f} fF" for key, value in ports.items()})
    assert ports[("precharge", "PRE_B")] == pytest.approx((1.23899e-14 + 1.24319e-14) / 2 / 1.2, rel=1e-9)
    assert ports[("sense", "STROBE")] == pytest.approx(1.3503e-15, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("model_ports_missing.txt", "no port file"),
    ("model_ports_garbled.txt", "cannot parse"),
    ("model_ports_unbalanced.txt", "switched"),
])
def test_bad_port_file_fails(case, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_ports(CASES / case, [("precharge", "PRE_B"), ("sense", "STROBE")])


def test_port_file_without_a_needed_port_fails():
    with pytest.raises(fit.FitError, match="no charge for sense SEN_B"):
        fit.read_ports(CASES / "model_ports_good.txt", [("precharge", "PRE_B"), ("sense", "SEN_B")])


def test_gate_load_of_a_missing_port_or_cell_fails():
    with pytest.raises(fit.FitError, match="no gate"):
        fit.gate_load(NETLIST, "demo", "VDD")
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.gate_load(NETLIST, "nokit_cell", "A")


EXTRACTED = """\
.subckt other A VSS
Cw0 A VSS 9f
.ends
.subckt slice RWL0 BL VDD VSS
X0 n1 RWL0 BL VSS sg13_lv_nmos w=0.2u l=0.13u
Cw0 RWL0 VSS 1.5e-16
Cw1 BL RWL0 0.2f
+
Cw2 VDD bl 2.9e-15
Cw3 BL VSS 5.3f
.ends
"""


def test_net_capacitance_sums_both_ends_inside_its_subcircuit():
    # BL: 0.2 fF to RWL0 (BL second), 2.9 fF to VDD (lower case, BL second), 5.3 fF to VSS; the other cell's 9 fF is not counted
    bitline = fit.net_capacitance(EXTRACTED, "slice", "BL")
    print(f"BL wiring {bitline * 1e15:.2f} fF")
    assert bitline == pytest.approx(8.4e-15, rel=1e-9)
    assert fit.net_capacitance(EXTRACTED, "slice", "RWL0") == pytest.approx(0.35e-15, rel=1e-9)


def test_net_capacitance_of_a_bare_net_or_missing_cell_fails():
    with pytest.raises(fit.FitError, match="no capacitor"):
        fit.net_capacitance(EXTRACTED, "slice", "n1")
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.net_capacitance(EXTRACTED, "column", "BL")
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.net_capacitance(EXTRACTED.replace("5.3f", "5.3x"), "slice", "BL")


# Parameters and figures

def block_fits(scale=1.0):
    column = {"vdd": 1.2, "v_pre": 1.29, "v_trip": 0.44, "i_cell": 47e-6, "c_bl": 34e-15,
              "t_strobe_q_fall": 0.19e-9, "t_strobe_q_rise": 0.23e-9}
    sequencer = {"t_clk_rwl_en": 1.36e-9, "t_clk_rwl": 1.51e-9, "t_done_strobe": 0.29e-9,
                 "t_clk_wwl": 2.54e-9, "t_wwl_window": 4.5e-9}
    return {"column": {key: value * scale for key, value in column.items()},
            "sequencer": sequencer, "replica": {"t_replica": 1.13e-9},
            "cell_write": {"t_write": 0.26e-9}, "mismatch": {"i_cell_sigma": 0.055}}


def test_model_parameters_in_model_units():
    parameters = fit.model_parameters({"fast": block_fits(), "eco": block_fits()})
    assert parameters["C_BL_FF_FAST"] == pytest.approx(34.0)
    assert parameters["I_CELL_UA_ECO"] == pytest.approx(47.0)
    assert parameters["T_REPLICA_NS_FAST"] == pytest.approx(1.13)
    assert parameters["V_TRIP_FAST"] == pytest.approx(0.44)


def test_model_parameters_missing_block_fails():
    fits = {"fast": block_fits(), "eco": block_fits()}
    del fits["eco"]["replica"]
    with pytest.raises(fit.FitError, match="t_replica"):
        fit.model_parameters(fits)


def test_parameter_file_is_one_override_list(tmp_path):
    parameters = fit.model_parameters({"fast": block_fits(), "eco": block_fits()})
    path = tmp_path / "model_params.svh"
    fit.write_parameter_file(parameters, path, "typ")
    text = path.read_text()
    print(text)
    assert "`define POTBUF_MODEL_PARAMETERS" in text
    assert ".C_BL_FF_FAST(34)," in text
    assert text.rstrip().endswith(".V_TRIP_FAST(0.44)")


def results(fast_access, eco_access, fast_margin, eco_margin):
    return {"fast": {"access_ns": fast_access, "bitline_ns": 0.6, "slow_margin_ns": fast_margin},
            "eco": {"access_ns": eco_access, "bitline_ns": 1.0, "slow_margin_ns": eco_margin}}


def references(fast_access, eco_access):
    return {"fast": {"access": fast_access * NS, "bitline": 0.5 * NS},
            "eco": {"access": eco_access * NS, "bitline": 1.0 * NS}}


def test_figures_take_the_worse_mode_in_both_orders():
    # fast 10 % off and economy 2 % off, then the other way round
    first = model_bench.figures(results(3.3, 5.1, 0.5, 1.5), references(3.0, 5.0))
    second = model_bench.figures(results(3.06, 5.5, 1.5, 0.5), references(3.0, 5.0))
    print(first, second)
    assert first["access_error_pct"] == pytest.approx(10.0)
    assert second["access_error_pct"] == pytest.approx(10.0)
    assert first["bitline_error_pct"] == pytest.approx(20.0)
    assert first["reference_eco_ns"] == pytest.approx(5.0)
    assert "strobe_margin_ns" not in first


def test_strobe_margin_takes_the_worse_mode_and_keeps_its_sign():
    assert model_bench.strobe_margin(results(3.3, 5.1, 0.5, 1.5)) == pytest.approx(0.5)
    assert model_bench.strobe_margin(results(3.3, 5.1, 1.5, 0.5)) == pytest.approx(0.5)
    assert model_bench.strobe_margin(results(3.0, 5.0, -0.2, 0.4)) == pytest.approx(-0.2)


# Missing and garbled runs

def test_waves_file_reads_named_columns():
    waves = fit.read_waves(CASES / "model_waves_good.dat", ["vdd", "q"])
    assert waves["time"][-1] == pytest.approx(3e-9)
    assert waves["q"][1] == pytest.approx(0.6)


@pytest.mark.parametrize("case, message", [
    ("model_waves_missing.dat", "no waveform file"),
    ("model_waves_garbled.dat", "cannot parse"),
    ("model_waves_short_row.dat", "do not match"),
    ("model_waves_backwards.dat", "backwards"),
])
def test_bad_waves_file_fails(case, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_waves(CASES / case, ["vdd", "q"])


def test_waves_file_without_a_needed_column_fails():
    with pytest.raises(fit.FitError, match="no column strobe"):
        fit.read_waves(CASES / "model_waves_good.dat", ["vdd", "strobe"])


def test_cell_file_garbled_or_short_fails():
    with pytest.raises(fit.FitError, match="cannot parse"):
        fit.read_cells(CASES / "model_cells_garbled.txt", 2)
    with pytest.raises(fit.FitError, match="expected cells 0 to 2"):
        fit.read_cells(CASES / "model_cells_good.txt", 3)
    assert fit.read_cells(CASES / "model_cells_good.txt", 2)[1] == pytest.approx((4.1e-05, 1.2, 1.2))


def test_model_log_with_an_error_or_a_gap_fails():
    good = (CASES / "model_testbench_good.log").read_text()
    assert model_bench.parse_model_log(good)["eco"]["access_ns"] == pytest.approx(5.401)
    with pytest.raises(model_bench.BenchError, match="Q did not change"):
        model_bench.parse_model_log(good + "error Q did not change in a timed read\n")
    with pytest.raises(model_bench.BenchError, match="no slow_margin_ns for eco"):
        model_bench.parse_model_log(good.replace("result eco slow_margin_ns 1.5996\n", ""))
    with pytest.raises(model_bench.BenchError, match="read wrong data"):
        model_bench.parse_model_log(good.replace("result fast read_errors 0", "result fast read_errors 2"))
    with pytest.raises(model_bench.BenchError, match="cannot parse"):
        model_bench.parse_model_log(good.replace("access_ns 3.0120", "access_ns three"))


def test_mismatch_header_switches_the_mos_section():
    header = ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.option seed=1\n"
    switched = model_bench.mismatch_header(header)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n" in switched
    assert ".lib /kit/cornerMOShv.lib mos_ss\n" in switched
    assert model_bench.mismatch_header(switched) == switched
    with pytest.raises(model_bench.BenchError, match="no cornerMOSlv"):
        model_bench.mismatch_header(".lib /kit/nokit.lib mos_tt\n")
