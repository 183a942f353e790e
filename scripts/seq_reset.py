#!/usr/bin/env python3
"""Sequencer reset test in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "seq_reset_tb.sv"
SYNTH = ROOT / "scripts" / "synth_sequencer.tcl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ["yosys", "sta", "iverilog", "vvp"]
TIME_LIMIT = 600

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(", re.M)
IOPATH = re.compile(r"^\s*\(IOPATH (\S+) (\S+) (\([^()]*\)) (\([^()]*\))\)\s*$")
TRIPLE = re.compile(r"\(([-0-9.]*):([-0-9.]*):([-0-9.]*)\)")
CELL = re.compile(r'\(CELLTYPE "(\w+)"\)\s*\(INSTANCE ([\w.]*)\)')


class CheckError(Exception):
    pass


def run(command, log, cwd):
    print("  " + " ".join(str(part) for part in command), flush=True)
    try:
        with open(log, "w") as handle:
            result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{command[0]} ran past {TIME_LIMIT} s (log {log})")
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise CheckError(f"{command[0]} exited with {result.returncode} (log {log}):\n" + "\n".join(tail))


def single_delay(value):
    """Icarus reads only the typical entry of a triple, and STA writes min::max."""
    match = TRIPLE.fullmatch(value)
    if not match:
        return value
    numbers = [float(text) for text in match.groups() if text]
    return f"({max(numbers):.4f})" if numbers else "()"


def timing_sdf(raw, instances):
    """Keep the IOPATH delays of the cells that the RTL instantiates by name."""
    cells = []
    found = set()
    for block in raw.split("\n (CELL\n")[1:]:
        match = CELL.search(block)
        if not match or match.group(2) not in instances:
            continue
        cell_type, name = match.groups()
        if instances[name] != cell_type:
            raise CheckError(f"{name} is {cell_type} in the netlist and {instances[name]} in the RTL")
        paths = []
        for line in block.splitlines():
            path = IOPATH.match(line)
            if path:
                source, sink, rise, fall = path.groups()
                paths.append(f"   (IOPATH {source} {sink} {single_delay(rise)} {single_delay(fall)})")
        if not paths:
            raise CheckError(f"no delay arcs for {name} in the SDF")
        found.add(name)
        cells.append(f' (CELL\n  (CELLTYPE "{cell_type}")\n  (INSTANCE {name})\n'
                     "  (DELAY\n   (ABSOLUTE\n" + "\n".join(paths) + "\n   )\n  )\n )")
    missing = sorted(set(instances) - found)
    if missing:
        raise CheckError("no SDF cell for " + ", ".join(missing))
    header = ['(DELAYFILE', ' (SDFVERSION "3.0")', ' (DESIGN "sequencer")', " (DIVIDER .)", " (TIMESCALE 1ns)"]
    return "\n".join(header + cells + [")"]) + "\n"


def parse_run(text, corner):
    figures = {}
    for key, label in [("unknown", "unknown outputs"), ("order", "order violations"),
                       ("wrong", "reset value errors"), ("missed", "missed events")]:
        match = re.search(rf"^{label}: (\d+)$", text, re.M)
        if not match:
            raise CheckError(f"{corner}: no '{label}' line in the simulation log")
        figures[key] = int(match.group(1))
    if "seq_reset_tb finished" not in text:
        raise CheckError(f"{corner}: the testbench did not finish")
    if not re.search(r"^delays annotated from", text, re.M):
        raise CheckError(f"{corner}: no delays were annotated")
    problems = [line for line in text.splitlines() if re.search(r"SDF (ERROR|WARNING)|^ERROR|Error:", line)]
    if problems:
        raise CheckError(f"{corner}: " + "; ".join(problems[:5]))
    figures["names"] = set(re.findall(r"^  unknown output (\S+) ", text, re.M))
    if len(figures["names"]) != figures["unknown"]:
        raise CheckError(f"{corner}: {figures['unknown']} unknown outputs counted, {len(figures['names'])} named")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "sequencer.sv"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "seq_reset")))
    args = parser.parse_args()

    rtl = Path(args.rtl).resolve()
    work = Path(args.work).resolve()
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    work.mkdir(parents=True, exist_ok=True)

    try:
        # Check the tools and inputs
        for tool in TOOLS:
            if not shutil.which(tool):
                raise CheckError(f"{tool} is not on the PATH")
        for path in [rtl, BENCH, SYNTH, cells / "verilog" / "sg13g2_stdcell.v"]:
            if not path.is_file():
                raise CheckError(f"missing {path}")
        instances = {name: cell for cell, name in INSTANCE.findall(rtl.read_text())}
        if not instances:
            raise CheckError(f"no kit cells instantiated in {rtl}")

        # Synthesise the RTL with the project's script, for the loads on each cell
        print(f"synthesising {rtl}", flush=True)
        synth_root = work / "synth"
        shutil.rmtree(synth_root, ignore_errors=True)
        (synth_root / "rtl").mkdir(parents=True)
        shutil.copy(rtl, synth_root / "rtl" / "sequencer.sv")
        run(["yosys", "-q", "-c", SYNTH], work / "yosys.log", synth_root)
        netlist = synth_root / "build" / "synth" / "sequencer.v"
        if not netlist.is_file():
            raise CheckError(f"synthesis wrote no {netlist}")

        # Write the cell delays at each corner from the kit's Liberty
        sdf = {}
        for corner, liberty in LIBERTY.items():
            print(f"writing {corner} cell delays", flush=True)
            raw = work / f"sequencer_{corner}_sta.sdf"
            script = work / f"sdf_{corner}.tcl"
            script.write_text(
                f"read_liberty {cells / 'lib' / liberty}\n"
                f"read_verilog {netlist}\n"
                "link_design sequencer\n"
                "set sta_preset_clear_arcs_enabled 1\n"
                f"write_sdf -divider . -digits 4 {raw}\n"
                "exit\n")
            raw.unlink(missing_ok=True)
            run(["sta", "-no_init", "-no_splash", "-exit", script], work / f"sdf_{corner}.log", work)
            if not raw.is_file():
                raise CheckError(f"STA wrote no {raw}")
            sdf[corner] = work / f"sequencer_{corner}.sdf"
            sdf[corner].write_text(timing_sdf(raw.read_text(), instances))

        # Compile the testbench, the RTL and the kit's cell models with specify paths
        print("compiling", flush=True)
        image = work / "seq_reset_tb.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-gspecify", "-o", image, BENCH, rtl,
             "-l", cells / "verilog" / "sg13g2_stdcell.v", "-l", cells / "verilog" / "sg13g2_udp.v"],
            work / "iverilog.log", work)

        # Run the resets at each corner
        results = {}
        for corner in LIBERTY:
            print(f"running the resets with {corner} delays", flush=True)
            log = work / f"seq_reset_{corner}.log"
            try:
                run(["vvp", "-n", image, f"+sdf={sdf[corner]}"], log, work)
            finally:
                text = log.read_text(errors="replace") if log.is_file() else ""
                for line in text.splitlines():
                    print("    " + line)
            results[corner] = parse_run(text, corner)
            if results[corner]["missed"]:
                raise CheckError(f"{corner}: the sequencer missed {results[corner]['missed']} expected events")
    except (CheckError, OSError) as error:
        print(f"seq_reset failed: {error}", file=sys.stderr)
        return 1

    # Report an output once however many resets left it unknown
    unknown = set().union(*(result["names"] for result in results.values()))
    print("unknown after reset: " + (", ".join(sorted(unknown)) if unknown else "none"))
    print(f"unknown_outputs = {len(unknown)}")
    print(f"order_violations = {sum(result['order'] for result in results.values())}")
    print(f"reset_value_errors = {sum(result['wrong'] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
