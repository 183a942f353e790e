"""Tests of the sequencer reset test"""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "scripts" / "seq_reset.py"
FAULTS = ROOT / "tests" / "faults"

spec = importlib.util.spec_from_file_location("seq_reset", RUNNER)
seq_reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_reset)


def run_reset_test(rtl, work):
    print(f"running the reset test on {rtl}")
    result = subprocess.run([sys.executable, str(RUNNER), "--rtl", str(rtl), "--work", str(work)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    print(f"applying {patch.name}")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True)
    return copy / "rtl" / "sequencer.sv"


def test_sequencer_resets_every_output(tmp_path):
    code, figures, _ = run_reset_test(ROOT / "rtl" / "sequencer.sv", tmp_path / "work")
    assert code == 0
    assert figures["unknown_outputs"] == 0
    assert figures["order_violations"] == 0
    assert figures["reset_value_errors"] == 0


def test_unreset_register_is_caught(tmp_path):
    rtl = patched_copy(tmp_path, FAULTS / "speed_l_reset.patch")
    code, figures, output = run_reset_test(rtl, tmp_path / "work")
    assert code == 0
    assert figures["unknown_outputs"] == 1
    assert "unknown after reset: SPEED_L" in output


def test_late_word_line_is_caught(tmp_path):
    rtl = patched_copy(tmp_path, FAULTS / "rwl_late_reset.patch")
    code, figures, _ = run_reset_test(rtl, tmp_path / "work")
    assert code == 0
    assert figures["unknown_outputs"] == 0
    assert figures["order_violations"] > 0


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text((ROOT / "rtl" / "sequencer.sv").read_text().replace("endmodule", "endmodul"))
    code, figures, _ = run_reset_test(rtl, tmp_path / "work")
    assert code != 0
    assert not figures


def test_missing_rtl_fails(tmp_path):
    code, figures, _ = run_reset_test(tmp_path / "none.sv", tmp_path / "work")
    assert code != 0
    assert not figures


@pytest.mark.parametrize("text, expected", [
    ("(0.1200::0.3400)", "(0.3400)"),
    ("(0.3400::0.1200)", "(0.3400)"),
    ("(0.2000:0.2500:0.3000)", "(0.3000)"),
    ("()", "()"),
])
def test_delay_triple_keeps_the_larger(text, expected):
    assert seq_reset.single_delay(text) == expected


STA_SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (CELL
  (CELLTYPE "sequencer")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT CLK u_clock_buffer.A (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_o21ai_1")
  (INSTANCE u_gate)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.1790::0.1931) (0.1309::0.1419))
    (COND (A1 == 1'b0 && A2 == 1'b1)
     (IOPATH B1 Y (0.0904::0.1006) (0.1138::0.1276)))
   )
  )
  (TIMINGCHECK
    (WIDTH (posedge A1) (0.2014::0.2116))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_and2_1")
  (INSTANCE _12_)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.1::0.2) (0.1::0.2))
   )
  )
 )
)
"""


def test_sdf_keeps_only_named_cells_and_plain_paths():
    sdf = seq_reset.timing_sdf(STA_SDF, {"u_gate": "sg13g2_o21ai_1"})
    assert "(IOPATH A1 Y (0.1931) (0.1419))" in sdf
    assert "COND" not in sdf and "TIMINGCHECK" not in sdf and "INTERCONNECT" not in sdf
    assert "_12_" not in sdf


def test_sdf_without_a_named_cell_fails():
    with pytest.raises(seq_reset.CheckError):
        seq_reset.timing_sdf(STA_SDF, {"u_gate": "sg13g2_o21ai_1", "u_missing": "sg13g2_buf_8"})


def test_sdf_with_another_cell_type_fails():
    with pytest.raises(seq_reset.CheckError):
        seq_reset.timing_sdf(STA_SDF, {"u_gate": "sg13g2_nand2_1"})
