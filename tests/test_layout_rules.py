"""Latch-up tie distance and wide-metal spacing on small layouts built at test time"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)

BUILD = """
import json, sys
import klayout.db as kdb
shapes, path = json.loads(sys.argv[1]), sys.argv[2]
layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for (layer, datatype), x0, y0, x1, y1 in shapes:
    top.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(x0, y0, x1, y1))
layout.write(path)
"""


def klayout_python():
    """This Python when it has the klayout module (the project's venv), else $PYTHON_EXE."""
    found = subprocess.run([sys.executable, "-c", "import klayout.db"], capture_output=True)
    python = sys.executable if found.returncode == 0 else os.environ.get("PYTHON_EXE")
    assert python, "no Python with the klayout module: install it in the venv or set PYTHON_EXE"
    return python


def build(folder, name, shapes):
    path = folder / f"{name}.gds"
    print(f"building {path} with {len(shapes)} shapes")
    subprocess.run([klayout_python(), "-c", BUILD, json.dumps(shapes), str(path)], check=True)
    return path


def check(path):
    run = subprocess.run([klayout_python(), str(SCRIPT), str(path)], capture_output=True, text=True)
    print(run.stdout, run.stderr)
    counts = {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\S+)\s.*: (\d+)", run.stdout, re.M)}
    return run.returncode, counts


def tie(x, y, contact=True):
    shapes = [[ACTIV, x, y, x + 0.3, y + 0.3], [PSD, x - 0.03, y - 0.03, x + 0.33, y + 0.33]]
    if contact:
        shapes.append([CONT, x + 0.07, y + 0.07, x + 0.23, y + 0.23])
    return shapes


def nplus(x, y):
    return [[ACTIV, x, y, x + 0.3, y + 1.0]]


def lines(layer, width, space, run, y=0.0):
    # a line of the given width and a 0.2 um neighbour beside it over the given run
    return [[layer, 0.0, y, run, y + width], [layer, 0.0, y + width + space, run, y + width + space + 0.2]]


def test_clean_layout_passes(tmp_path):
    shapes = tie(0.0, 0.0) + nplus(15.0, 0.0) + lines(METAL1, 0.5, 0.25, 5.0, y=5.0) \
        + lines(METAL1, 0.25, 0.19, 5.0, y=8.0) + lines(METAL2, 0.35, 0.22, 5.0, y=11.0)
    code, counts = check(build(tmp_path, "clean", shapes))
    assert code == 0
    assert counts["LU.b"] == 0 and counts["M1.e"] == 0 and counts["M2.e"] == 0


def test_nplus_beyond_tie_reach_fails(tmp_path):
    code, counts = check(build(tmp_path, "far", tie(0.0, 0.0) + nplus(25.0, 0.0)))
    assert code == 1
    assert counts["LU.b"] == 1


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    shapes = tie(0.0, 0.0) + nplus(25.0, 0.0) + [[NWELL, 24.0, -1.0, 26.0, 2.0]]
    code, counts = check(build(tmp_path, "well", shapes))
    assert code == 0
    assert counts["LU.b"] == 0


def test_tie_without_contact_does_not_count(tmp_path):
    code, counts = check(build(tmp_path, "open_tie", tie(0.0, 0.0, contact=False) + nplus(5.0, 0.0)))
    assert code == 1
    assert counts["LU.b"] == 1


def test_space_beside_wide_metal1_fails(tmp_path):
    code, counts = check(build(tmp_path, "wide_m1", tie(0.0, 0.0) + lines(METAL1, 0.5, 0.20, 5.0, y=5.0)))
    assert code == 1
    assert counts["M1.e"] == 1


def test_short_run_beside_wide_metal1_passes(tmp_path):
    code, counts = check(build(tmp_path, "short_m1", tie(0.0, 0.0) + lines(METAL1, 0.5, 0.20, 0.8, y=5.0)))
    assert code == 0
    assert counts["M1.e"] == 0


def test_metal2_threshold(tmp_path):
    code, counts = check(build(tmp_path, "wide_m2", tie(0.0, 0.0) + lines(METAL2, 0.45, 0.22, 5.0, y=5.0)))
    assert code == 1
    assert counts["M2.e"] == 1
    assert counts["M1.e"] == 0


def test_topmetal2_wide_line(tmp_path):
    shapes = tie(0.0, 0.0) + [[TOPMETAL2, 0.0, 5.0, 60.0, 11.0], [TOPMETAL2, 0.0, 15.0, 60.0, 17.0]]
    code, counts = check(build(tmp_path, "wide_tm2", shapes))
    assert code == 1
    assert counts["TM2.bR"] == 1


def test_missing_layout_fails(tmp_path):
    code, _ = check(tmp_path / "missing.gds")
    assert code != 0


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n")
    code, _ = check(path)
    assert code != 0
