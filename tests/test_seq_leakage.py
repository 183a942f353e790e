"""Tests of the sequencer leakage sum"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "seq_leakage.py"

spec = importlib.util.spec_from_file_location("seq_leakage", SCRIPT)
seq_leakage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_leakage)

LIBERTY = """library (test) {
  leakage_power_unit : "{unit}";
  nom_voltage : 1.25;
  cell (sg13g2_inv_1) {
    area : 5.4;
    cell_leakage_power : 100;
    leakage_power () {
      value : 40;
      when : "A";
    }
  }
  cell (sg13g2_nand2_1) {
    cell_leakage_power : 300;
  }
}
"""

NETLIST = """module top (a, y);
  sg13g2_inv_1 u_first (.A(a), .Y(n1));
  sg13g2_inv_1 \\u_second (.A(n1), .Y(n2));
  sg13g2_nand2_1 _3_ (.A(n2), .B(a), .Y(y));
endmodule
"""


def write_case(folder, unit="1pW", netlist=NETLIST):
    liberty = folder / "cells.lib"
    liberty.write_text(LIBERTY.replace("{unit}", unit))
    verilog = folder / "top.v"
    verilog.write_text(netlist)
    return liberty, verilog


@pytest.mark.parametrize("unit, scale", [("1pW", 1e-12), ("1nW", 1e-9)])
def test_sum_is_cell_leakage_over_voltage(tmp_path, unit, scale):
    liberty, verilog = write_case(tmp_path, unit)
    leakage, voltage = seq_leakage.read_liberty(liberty)
    assert leakage["sg13g2_inv_1"] == pytest.approx(100 * scale)
    assert voltage == 1.25
    counts = seq_leakage.count_cells(verilog)
    assert counts == {"sg13g2_inv_1": 2, "sg13g2_nand2_1": 1}
    assert seq_leakage.leakage_current(counts, leakage, voltage) == pytest.approx(500 * scale / 1.25)


def test_cell_without_leakage_fails(tmp_path):
    liberty, verilog = write_case(tmp_path, netlist=NETLIST.replace("sg13g2_nand2_1", "sg13g2_nor2_1"))
    leakage, voltage = seq_leakage.read_liberty(liberty)
    with pytest.raises(seq_leakage.LeakageError):
        seq_leakage.leakage_current(seq_leakage.count_cells(verilog), leakage, voltage)


def test_garbled_liberty_fails(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text(LIBERTY.replace("{unit}", "1pW").replace("cell_leakage_power", "leak"))
    with pytest.raises(seq_leakage.LeakageError):
        seq_leakage.read_liberty(liberty)


def test_unknown_unit_fails(tmp_path):
    liberty, _ = write_case(tmp_path, unit="1fJ")
    with pytest.raises(seq_leakage.LeakageError):
        seq_leakage.read_liberty(liberty)


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.v")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "sequencer_leakage_ua" not in result.stdout
