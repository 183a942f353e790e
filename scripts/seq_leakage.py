#!/usr/bin/env python3
"""Sequencer leakage from the kit's Liberty views"""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The only fast-process view of the kit is at -40 C and 1.32 V, so it is the nearest
# corner to the standby condition (fast, 85 C, 1.05 V) but reads low. The slow view at
# 125 C is printed beside it as the hotter bound.
VIEWS = {
    "sequencer_leakage_ua": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "sequencer_leakage_hot_ua": "sg13g2_stdcell_slow_1p08V_125C.lib",
}
POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+\\?\S+\s*\(", re.M)
CELL = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", re.M)


class LeakageError(Exception):
    pass


def read_liberty(path):
    """Leakage power of every cell in watts, and the view's nominal voltage."""
    text = Path(path).read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"(\w+)"', text)
    voltage = re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)
    if not unit or unit.group(1) not in POWER_UNITS:
        raise LeakageError(f"{path}: no known leakage_power_unit")
    if not voltage or float(voltage.group(1)) <= 0:
        raise LeakageError(f"{path}: no nom_voltage")
    starts = [(match.start(), match.group(1)) for match in CELL.finditer(text)]
    leakage = {}
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        value = re.search(r"cell_leakage_power\s*:\s*([-0-9.eE+]+)\s*;", text[start:end])
        if value:
            leakage[name] = float(value.group(1)) * POWER_UNITS[unit.group(1)]
    if not leakage:
        raise LeakageError(f"{path}: no cell_leakage_power")
    return leakage, float(voltage.group(1))


def count_cells(path):
    counts = Counter(INSTANCE.findall(Path(path).read_text()))
    if not counts:
        raise LeakageError(f"{path}: no kit cells")
    return counts


def leakage_current(counts, leakage, voltage):
    """Total leakage current in amperes at the view's nominal voltage."""
    missing = sorted(name for name in counts if name not in leakage)
    if missing:
        raise LeakageError("no leakage for " + ", ".join(missing))
    names = sorted(counts)
    power = np.array([leakage[name] for name in names]) * np.array([counts[name] for name in names])
    return float(power.sum()) / voltage


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "synth" / "sequencer.v"))
    parser.add_argument("--liberty-dir", default=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                                     / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"))
    args = parser.parse_args()

    try:
        counts = count_cells(args.netlist)
        print(f"{sum(counts.values())} cells in {args.netlist}")
        results = {}
        for figure, view in VIEWS.items():
            leakage, voltage = read_liberty(Path(args.liberty_dir) / view)
            results[figure] = leakage_current(counts, leakage, voltage)
            print(f"{view}: {results[figure] * voltage * 1e9:.2f} nW at {voltage} V")
    except (LeakageError, OSError) as error:
        print(f"seq_leakage failed: {error}", file=sys.stderr)
        return 1
    for figure, current in results.items():
        print(f"{figure} = {current * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
