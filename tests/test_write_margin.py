"""Tests of the write margin measurement"""

import os
import shutil
import subprocess
import sys

import pytest

from measure import write_margin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return write_margin.parse_log(handle.read())


# Known trips

def test_one_is_the_harder_value():
    # 1 writes at 0.94875 V and not at 0.905625 V; 0 writes down to 0.819375 V.
    supply, trials = read_case("trials_one_trips.log")
    margins = write_margin.write_margins(supply, trials)
    print(margins)
    assert margins[0] == pytest.approx(1.08 - 0.819375, abs=1e-9)
    assert margins[1] == pytest.approx(1.08 - 0.94875, abs=1e-9)
    assert min(margins.values()) == pytest.approx(0.13125, abs=1e-9)


def test_zero_is_the_harder_value():
    supply, trials = read_case("trials_zero_trips.log")
    margins = write_margin.write_margins(supply, trials)
    print(margins)
    assert margins[0] == pytest.approx(0.95 - 0.5859375, abs=1e-9)
    assert margins[1] == pytest.approx(0.95 - 0.46875, abs=1e-9)
    assert min(margins.values()) == pytest.approx(0.3640625, abs=1e-9)


def test_shorter_search_never_raises_the_margin():
    # Each bisection step keeps the lowest level that wrote, so stopping early can only lower the margin.
    supply, trials = read_case("trials_one_trips.log")
    full = write_margin.write_margins(supply, trials)
    for value in write_margin.VALUES:
        own = [trial for trial in trials if trial[0] == value]
        others = [trial for trial in trials if trial[0] != value]
        for length in range(3, len(own) + 1):
            margins = write_margin.write_margins(supply, own[:length] + others)
            print(f"value {value}, first {length} trials: {margins[value] * 1e3:.2f} mV of {full[value] * 1e3:.2f} mV")
            assert margins[value] <= full[value] + 1e-12


def test_margin_is_supply_less_level():
    # A level 50 mV under the supply that writes gives +50 mV, not -50 mV.
    text = "supply 1.2\ntrial 0 0 0\ntrial 0 1.15 1\ntrial 1 0 0\ntrial 1 1.15 1\n"
    margins = write_margin.write_margins(*write_margin.parse_log(text))
    print(margins)
    assert margins[0] == pytest.approx(0.05, abs=1e-9)
    assert margins[1] == pytest.approx(0.05, abs=1e-9)


# Logs that must fail

@pytest.mark.parametrize(
    "case, message",
    [
        ("trials_failed_run.log", "cannot parse"),
        ("trials_no_supply.log", "no supply"),
        ("trials_never_wrote.log", "no trial wrote"),
        ("trials_inconsistent.log", "failed above"),
        ("trials_written_at_zero.log", "no trial failed"),
    ],
)
def test_bad_log_fails(case, message):
    with pytest.raises(write_margin.MeasureError, match=message):
        supply, trials = read_case(case)
        write_margin.write_margins(supply, trials)


def test_garbled_line_fails():
    with pytest.raises(write_margin.MeasureError, match="line 3"):
        write_margin.parse_log("supply 1.08\ntrial 0 0 0\ntrial 0 0.5 1 extra\n")


# Command line

def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "measure.write_margin"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def run_main_on_case(folder, name):
    shutil.copy(os.path.join(CASES, name), folder / write_margin.LOG_NAME)
    return run_main(folder)


def test_main_prints_the_smaller_margin(tmp_path):
    result = run_main_on_case(tmp_path, "trials_one_trips.log")
    print(result.stdout)
    assert result.returncode == 0
    assert "margin_mv = 131.25" in result.stdout


def test_search_bracket_of_each_value():
    # 1 wrote at 0.94875 V and failed at 0.905625 V; 0 failed at 0.77625 V and wrote at 0.819375 V
    supply, trials = read_case("trials_one_trips.log")
    assert write_margin.search_bracket(trials, 1) == pytest.approx(0.043125, abs=1e-9)
    assert write_margin.search_bracket(trials, 0) == pytest.approx(0.043125, abs=1e-9)
    supply, trials = read_case("trials_zero_stopped.log")
    assert write_margin.search_bracket(trials, 1) == pytest.approx(0.905625 - 0.90293, abs=1e-9)
    assert write_margin.search_bracket(trials, 0) == pytest.approx(0.69, abs=1e-9)


def test_stopped_search_for_zero_keeps_the_figure(tmp_path):
    # 0 stops once it writes at 0.69 V, below the 0.905625 V that wrote 1, so 1 sets the figure
    result = run_main_on_case(tmp_path, "trials_zero_stopped.log")
    print(result.stdout)
    assert result.returncode == 0
    assert "margin_mv = 174.38" in result.stdout
    assert "writing 0 at 1.080 V, margin at least 390.0 mV (search bracket 690.0 mV)" in result.stdout


def test_main_without_log_prints_no_figure(tmp_path):
    result = run_main(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


def test_main_with_failed_trial_prints_no_figure(tmp_path):
    result = run_main_on_case(tmp_path, "trials_failed_run.log")
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout
