"""Tests of the sequencer RTL around the array model, on committed typical-corner parameters"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
sys.path.insert(0, str(ROOT / "scripts"))

import march_bench as march  # noqa: E402
import seq_reset  # noqa: E402

PARAMETERS = (CASES / "march_params_typ.svh").read_text()

# Loads and economy scale of a march bench run at the typical corner
LOADS = {"CUT_EN": 55.4e-15, "PRE_B": 196.5e-15, "RPRE_B": 67.3e-15, "RWL_EN": 44.0e-15, "SEN_B": 221.0e-15,
         "STROBE": 61.7e-15, "WE": 150.6e-15, "WWL_EN": 40.7e-15}
ECONOMY_SCALE = 1.561


def build(folder, rtl, parameters=PARAMETERS):
    """Cell delays of the RTL and a testbench image, in a folder of its own."""
    folder.mkdir(parents=True)
    print(f"timing and compiling {rtl}")
    sdf = march.cell_delays(folder, "typ", LOADS, rtl)
    (folder / "sequencer_fast.sdf").write_text(sdf)
    (folder / "sequencer_eco.sdf").write_text(march.scaled_sdf(sdf, ECONOMY_SCALE))
    (folder / "march_params.svh").write_text(parameters)
    return march.compile_testbench(folder, rtl)


def run(folder, image, mode="fast"):
    results = march.run_testbench(folder, image, mode, folder / f"sequencer_{mode}.sdf")
    return results, (folder / f"tb_march_{mode}.log").read_text()


def changed(name, value):
    text, count = re.subn(rf"\.{name}\([^)]*\)", f".{name}({value})", PARAMETERS)
    assert count == 1
    return text


def patched_rtl(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    print(f"applying {patch.name}")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True)
    return copy / "rtl" / "sequencer.sv"


def test_sequencer_passes_every_case_in_both_modes(tmp_path):
    image = build(tmp_path / "run", march.RTL)
    for mode in march.MODES:
        results, _ = run(tmp_path / "run", image, mode)
        for case in march.CASES:
            assert results[f"{case}_failures"] == 0
        for margin in march.MARGINS:
            assert 0 < results[margin] < 100


def test_early_strobe_is_caught(tmp_path):
    rtl = patched_rtl(tmp_path, FAULTS / "strobe_early.patch")
    image = build(tmp_path / "run", rtl)
    results, log = run(tmp_path / "run", image)
    assert results["march_failures"] > 0
    assert results["strobe_margin_ns"] < 0
    assert "gave ffff, not 0000" in log


@pytest.mark.parametrize("name, value, message", [
    ("T_RESTORE_NS_FAST", 0.5, "shorter than the bitline's restore time"),
    ("T_STROBE_Q_RISE_NS_FAST", 0.8, "shorter than the latch's capture time"),
    ("T_WRITE_NS_FAST", 3.5, "shorter than the cell's write time"),
    ("T_REPLICA_RESTORE_NS_FAST", 20.0, "replica precharge"),
])
def test_short_pulse_is_flagged(tmp_path, name, value, message):
    image = build(tmp_path / "run", march.RTL, changed(name, value))
    results, log = run(tmp_path / "run", image)
    assert results["march_failures"] > 0
    assert message in log


def test_slow_cell_reads_the_precharged_one(tmp_path):
    image = build(tmp_path / "run", march.RTL, changed("I_CELL_UA_FAST", 10.0))
    results, log = run(tmp_path / "run", image)
    assert results["march_failures"] > 0
    assert results["strobe_margin_ns"] < 0
    assert "gave ffff, not 0000" in log


def test_unset_parameter_stops_the_run(tmp_path):
    text = re.sub(r"  \.T_WRITE_NS_ECO\([^)]*\), \\\n", "", PARAMETERS)
    image = build(tmp_path / "run", march.RTL, text)
    with pytest.raises(seq_reset.CheckError):
        run(tmp_path / "run", image)
