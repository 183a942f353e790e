"""Tests of the model margin bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402
from test_model_fit import column_waves  # noqa: E402

NS = 1e-9


def mode_fits(replica_ns, sigma, eco=False):
    """Block fits in SI units, the fast mode's or the economy mode's, with their replica delay and sigma."""
    if eco:
        sequencer = {"t_clk_rwl_en": 1.6e-9, "t_clk_rwl": 2.0e-9, "t_done_strobe": 0.5e-9,
                     "t_clk_wwl": 3.3e-9, "t_wwl_window": 9.0e-9}
        column = {"vdd": 1.0, "v_pre": 1.07, "v_trip": 0.34, "i_cell": 26e-6, "c_bl": 40e-15,
                  "t_strobe_q_fall": 0.38e-9, "t_strobe_q_rise": 0.47e-9}
    else:
        sequencer = {"t_clk_rwl_en": 1.0e-9, "t_clk_rwl": 1.3e-9, "t_done_strobe": 0.3e-9,
                     "t_clk_wwl": 2.2e-9, "t_wwl_window": 3.0e-9}
        column = {"vdd": 1.2, "v_pre": 1.28, "v_trip": 0.44, "i_cell": 48e-6, "c_bl": 40e-15,
                  "t_strobe_q_fall": 0.24e-9, "t_strobe_q_rise": 0.32e-9}
    return {"sequencer": sequencer, "column": column, "replica": {"t_replica": replica_ns * NS},
            "cell_write": {"t_write": 0.55e-9}, "mismatch": {"i_cell_sigma": sigma}}


def expected_margin(fits):
    """STROBE less the trip of a cell 3 sigma slow, by hand from the fits, in ns."""
    sequencer, column = fits["sequencer"], fits["column"]
    strobe = sequencer["t_clk_rwl_en"] + fits["replica"]["t_replica"] + sequencer["t_done_strobe"]
    current = column["i_cell"] * (1 - 3 * fits["mismatch"]["i_cell_sigma"])
    trip = sequencer["t_clk_rwl"] + column["c_bl"] * (column["v_pre"] - column["v_trip"]) / current
    return (strobe - trip) / NS


def run_margin(folder, fits):
    parameters = fit.model_parameters(fits)
    results = model_bench.run_model(folder, parameters, "typ", late_reads=True)
    print({mode: {name: results[mode][name] for name in ("margin_ns", "slow_margin_ns")} for mode in results})
    return results


# Known answers

def test_margin_of_the_fast_mode_by_hand(tmp_path):
    # fast: STROBE 2.5 ns, trip 1.3 + 33.6 fC / 40.8 uA = 2.1235 ns; economy: 4.9 against 3.4216 ns
    fits = {"fast": mode_fits(1.2, 0.05), "eco": mode_fits(2.8, 0.07, eco=True)}
    results = run_margin(tmp_path, fits)
    assert results["fast"]["slow_margin_ns"] == pytest.approx(0.3765, abs=2e-4)
    assert results["eco"]["slow_margin_ns"] == pytest.approx(1.4784, abs=2e-4)
    assert results["fast"]["slow_margin_ns"] == pytest.approx(expected_margin(fits["fast"]), abs=2e-4)
    assert results["fast"]["margin_ns"] == pytest.approx(0.5, abs=2e-4)
    assert model_bench.strobe_margin(results) == pytest.approx(0.3765, abs=2e-4)


def test_negative_economy_margin_keeps_its_sign(tmp_path):
    # economy: STROBE 3.7 ns, nominal trip 3.1231 ns, a cell 3 sigma slow at 15 % trips at 4.0420 ns
    fits = {"fast": mode_fits(1.2, 0.05), "eco": mode_fits(1.6, 0.15, eco=True)}
    results = run_margin(tmp_path, fits)
    assert results["eco"]["margin_ns"] == pytest.approx(0.5769, abs=2e-4)
    assert model_bench.strobe_margin(results) == pytest.approx(-0.3420, abs=2e-4)
    assert model_bench.strobe_margin(results) == pytest.approx(expected_margin(fits["eco"]), abs=2e-4)


def test_strobe_ahead_of_the_nominal_trip_gives_a_margin_not_a_failure(tmp_path):
    # fast: STROBE 1.8 ns, nominal trip 2.0 ns, so every 0 reads as the precharged 1
    fits = {"fast": mode_fits(0.5, 0.05), "eco": mode_fits(2.8, 0.07, eco=True)}
    results = run_margin(tmp_path / "margin", fits)
    parameters = fit.model_parameters(fits)
    assert results["fast"]["read_errors"] > 0
    assert results["fast"]["margin_ns"] == pytest.approx(-0.2, abs=2e-4)
    assert model_bench.strobe_margin(results) == pytest.approx(-0.3235, abs=2e-4)
    with pytest.raises(model_bench.BenchError, match="fast mode read wrong data"):
        model_bench.run_model(tmp_path / "model", parameters, "typ")


def test_margin_column_deck_waits_for_a_late_trip():
    # a trip 2.8 ns after the word line comes after the model bench's STROBE, not the margin bench's
    fast = model_bench.MODES["fast"]
    plan = model_bench.column_plan(fast)
    with pytest.raises(fit.FitError, match="before the sense trip"):
        fit.fit_column(column_waves(plan, trip_ns=2.8), plan)
    plan = model_bench.column_plan(fast, "trip_wait")
    assert plan["t_strobe_zero"] - plan["t_rwl_zero"] == pytest.approx(5 * NS)
    result = fit.fit_column(column_waves(plan, trip_ns=2.8), plan)
    print({name: f"{value:.5g}" for name, value in result.items()})
    assert result["t_bl"] == pytest.approx(2.8 * NS, rel=1e-3)
    assert result["c_bl"] == pytest.approx(40e-6 * 2.8 * NS / (1.28 - 0.44), rel=5e-3)
    assert result["t_strobe_q_fall"] == pytest.approx(0.2 * NS, abs=2e-12)


# Missing and garbled inputs

def test_fits_without_a_sigma_fail():
    fits = {"fast": mode_fits(1.2, 0.05), "eco": mode_fits(2.8, 0.07, eco=True)}
    del fits["eco"]["mismatch"]
    with pytest.raises(fit.FitError, match="no fitted i_cell_sigma"):
        fit.model_parameters(fits)


def test_parameter_left_out_stops_the_model(tmp_path):
    parameters = fit.model_parameters({"fast": mode_fits(1.2, 0.05), "eco": mode_fits(2.8, 0.07, eco=True)})
    del parameters["T_REPLICA_NS_ECO"]
    with pytest.raises(model_bench.BenchError, match="unset"):
        model_bench.run_model(tmp_path, parameters, "typ")


def test_sigma_that_leaves_no_cell_current_stops_the_model(tmp_path):
    fits = {"fast": mode_fits(1.2, 0.4), "eco": mode_fits(2.8, 0.07, eco=True)}
    with pytest.raises(model_bench.BenchError, match="draws none"):
        run_margin(tmp_path, fits)


def test_model_log_with_a_margin_that_is_not_a_number_fails():
    good = (ROOT / "tests" / "cases" / "model_testbench_good.log").read_text()
    with pytest.raises(model_bench.BenchError, match="slow_margin_ns is nan"):
        model_bench.parse_model_log(good.replace("result fast slow_margin_ns 0.5342", "result fast slow_margin_ns nan"))


def test_wrong_reads_pass_only_under_a_negative_margin():
    good = (ROOT / "tests" / "cases" / "model_testbench_good.log").read_text()
    wrong = good.replace("result fast read_errors 0", "result fast read_errors 1")
    with pytest.raises(model_bench.BenchError, match="fast mode read wrong data"):
        model_bench.parse_model_log(wrong, late_reads=True)
    late = wrong.replace("result fast margin_ns 0.6549", "result fast margin_ns -0.1000")
    assert model_bench.parse_model_log(late, late_reads=True)["fast"]["slow_margin_ns"] == pytest.approx(0.5342)
    with pytest.raises(model_bench.BenchError, match="fast mode read wrong data"):
        model_bench.parse_model_log(late)


def test_bench_outside_the_sign_off_command_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError, match="not run by the sign-off command"):
        model_bench.main(["--margin"])
    with pytest.raises(model_bench.BenchError, match="usage"):
        model_bench.main(["--margins"])
