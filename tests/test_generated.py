"""Committed generated files against their generators"""

import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

GENERATORS = [
    ("scripts/gen_netlists.py", "spice", ["column_drawn.spice", "potbuf.spice"]),
    ("scripts/gen_benches.py", "benches",
     ["sim_fast.sp", "sim_eco.sp", "pattern_fast.sp", "pattern_eco.sp",
      "access_fast.sp", "access_eco.sp", "standby.sp", "energy.sp"]),
]


@pytest.mark.parametrize("script, folder, names", GENERATORS, ids=[g[0] for g in GENERATORS])
def test_generator_reproduces_committed_files(script, folder, names, tmp_path):
    print(f"running {script} into {tmp_path}")
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True)
    for name in names:
        print(f"comparing {folder}/{name}")
        assert filecmp.cmp(tmp_path / name, ROOT / folder / name, shallow=False), f"{folder}/{name} differs from {script}"
