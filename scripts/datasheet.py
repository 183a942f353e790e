#!/usr/bin/env python3
"""potbuf datasheet"""

import argparse
import csv
import hashlib
import json
import math
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import snm  # noqa: E402

CONFIG = "signoff/potbuf.toml"
COLUMN_CONFIG = "signoff/column.toml"
SWEEP_FOLDER = ROOT / "build" / "datasheet"
FLOW_FOLDER = ROOT / "build" / "flow"
DOCUMENT = ROOT / "doc" / "datasheet.md"
STAMP = "datasheet_run.json"

# The datasheet's own files, left out of the changes that a record lists
OWN_FILES = ("doc/datasheet", "scripts/datasheet.py", "tests/test_datasheet.py", "tests/cases/datasheet")

# Runs of the datasheet's own, beside the sign-off runs
SWEEPS = {
    "access_fast": ["access_fast", "--corner", "slow", "--at", "vdd=1.08,1.20,1.32", "--at", "temp=0"],
    "access_eco": ["access_eco", "--corner", "slow", "--at", "vdd_eco=0.95,1.00,1.05", "--at", "temp=0"],
    "standby": ["standby", "--corner", "fast", "--at", "vdd=1.05", "--at", "temp=0,25,55,85"],
    "hold_snm": ["hold_snm", "--corner", "typ", "--at", "vdd=0.95"],
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", re.M)
RUN_HEADER = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C")
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error(?::| on line)", re.I | re.M)
DATA_INPUTS = "CEN WEN A[*] D[*] SPEED"

# Operating points of the specification
MODES = [
    ("Fast", "1", (1.08, 1.32), "100 MHz"),
    ("Economy", "0", (0.95, 1.05), "40 MHz"),
]
STANDBY_SUPPLY = (0.95, 1.05)


class DatasheetError(Exception):
    pass


# Working tree and stamps

def git(*arguments, binary=False):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=not binary)
    if result.returncode != 0:
        error = result.stderr if not binary else result.stderr.decode(errors="replace")
        raise DatasheetError(f"git {' '.join(arguments)} failed: {error.strip()}")
    return result.stdout


def working_tree():
    """Short commit of HEAD and the tracked files changed since, the datasheet's own left out."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = []
    for line in git("status", "--porcelain", "--untracked-files=no").splitlines():
        path = line[3:].split(" -> ")[-1]
        if not path.startswith(OWN_FILES):
            changed.append(path)
    return commit, changed


def inputs_commit(inputs):
    """Name the commit whose tracked files equal the inputs that a sign-off report hashed."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    tracked = set(git("ls-files", "--", *inputs).splitlines()) if inputs else set()
    differing = []
    for path in sorted(tracked):
        content = git("show", f"HEAD:{path}", binary=True)
        if hashlib.sha256(content).hexdigest() != inputs[path]:
            differing.append(path)
    return commit, differing


def describe_commit(commit, changed):
    if not changed:
        return commit
    listed = ", ".join(changed[:4]) + (f" and {len(changed) - 4} more" if len(changed) > 4 else "")
    return f"{commit} with changes in {listed}"


def signoff_sim(folder, arguments, jobs, samples=0):
    """Run signoff sim into folder and record its command, commit and CPU time beside it."""
    command = ["signoff", "sim", CONFIG, *arguments, "--samples", str(samples), "-j", str(jobs),
               "--out", str(folder.relative_to(ROOT))]
    commit, changed = working_tree()
    print(f"datasheet: {' '.join(command)}", flush=True)

    # time the run by the CPU of every process that it waited for
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise DatasheetError(f"{folder.name}: signoff sim exited with {result.returncode}")
    record = {
        "command": " ".join(command),
        "commit": commit,
        "changed": changed,
        "cpu_s": round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1),
        "wall_s": round(time.monotonic() - start, 1),
    }
    (folder / STAMP).write_text(json.dumps(record, indent=1) + "\n")
    print(f"datasheet: {folder.name} took {record['cpu_s'] / 60:.1f} CPU minutes", flush=True)


def read_stamp(folder):
    path = Path(folder) / STAMP
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the run's command and commit are unknown")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    missing = [key for key in ("command", "commit", "changed", "cpu_s") if key not in record]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return record


# Configuration

def read_config(path, config=None):
    """Specification rows and benches of a sign-off configuration, the included file's first."""
    config = config or {"specs": {}, "benches": {}, "corners": {}}
    path = ROOT / path
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        read_config(data["include"], config)
    for key, table_name in (("specs", "spec"), ("benches", "bench"), ("corners", "corner")):
        for entry in data.get(table_name, []):
            config[key][entry["name"]] = entry
    return config


# Sign-off results

def split_row(line, path, number):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{path}:{number}: not a table row: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Rows of a spec table, keyed by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_row(lines[0], path, 1) != TABLE_HEADER:
        raise DatasheetError(f"{path}: no spec table header")
    if not all(set(cell) <= set("-: ") for cell in split_row(lines[1], path, 2)):
        raise DatasheetError(f"{path}:2: no separator line under the header")
    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_row(line, path, number)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, {len(TABLE_HEADER)} expected")
        row = dict(zip(TABLE_HEADER, cells))
        if row["Worst"]:
            try:
                float(row["Worst"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: worst value {row['Worst']!r} is no number") from None
        rows[row["Row"]] = row
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
        values = []
        for number, cells in enumerate(reader, start=2):
            if len(cells) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(cells)} fields, {len(VALUES_HEADER)} expected")
            entry = dict(zip(VALUES_HEADER, cells))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is no number") from None
            values.append(entry)
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("name", "verdict", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


@dataclass
class Run:
    """A sign-off run, or a signoff sim run that the datasheet recorded."""
    folder: Path
    config: dict
    table: dict
    values: list
    report: dict = None
    stamp: dict = None
    commit: str = ""

    def kind(self):
        return "signoff run" if self.report else "signoff sim"

    def row(self, name):
        """The spec table row of the named spec, or None where the run has none."""
        spec = self.config["specs"].get(name)
        if spec is None:
            raise DatasheetError(f"no spec {name} in the configuration")
        row = self.table.get(spec.get("about", name))
        if row is None or not row["Worst"]:
            return None
        return row

    def values_of(self, name):
        """Every value of a spec row, one for each corner and condition."""
        return [entry for entry in self.values if entry["row"] == name]


def read_run(folder, config_path):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    config = read_config(config_path)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    run = Run(folder, config, table, values)
    if (folder / "report.json").is_file():
        run.report = read_report(folder / "report.json")
        inputs = run.report["inputs"]
        if not isinstance(inputs, dict):
            raise DatasheetError(f"{folder / 'report.json'}: inputs are not a table of hashes")
        run.commit = describe_commit(*inputs_commit(inputs))
    else:
        run.stamp = read_stamp(folder)
        run.commit = describe_commit(run.stamp["commit"], run.stamp["changed"])
    return run


# Bench runs

@dataclass
class BenchRun:
    folder: Path
    process: str
    vdd: float
    temp: float
    params: dict
    supply: float
    sample: int
    seed: int
    figures: dict = field(default_factory=dict)
    deck: str = ""


def read_figures(text):
    """Figures printed as "name = number"; a later line wins."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def read_bench_run(folder):
    folder = Path(folder)
    deck_path = folder / "run.sp"
    log_path = folder / "run.log"
    for path in (deck_path, log_path):
        if not path.is_file():
            raise DatasheetError(f"{path}: missing")
    deck = deck_path.read_text()
    header = RUN_HEADER.match(deck)
    if not header:
        raise DatasheetError(f"{deck_path}: no '* run at' line")
    params = {name: float(value) for name, value in re.findall(rf"^\.param (\w+)=({NUMBER})\s*$", deck, re.M)}
    temperature = re.search(rf"^\.temp ({NUMBER})", deck, re.M)
    seed = re.search(r"^\.option seed=(\d+)", deck, re.M)
    sample = re.search(r"_sample_(\d+)$", folder.name)

    # the economy decks take their supply from vdd_eco
    supply_name = re.search(r"^\.param supply=\{(\w+)\}", deck, re.M)
    supply_name = supply_name.group(1) if supply_name else "vdd"
    if supply_name not in params:
        raise DatasheetError(f"{deck_path}: the supply {supply_name} has no .param")

    log = log_path.read_text(errors="replace")
    if STOPPED.search(log):
        raise DatasheetError(f"{log_path}: the simulation stopped or reported an error")
    text = log
    if (folder / "post.log").is_file():
        text += "\n" + (folder / "post.log").read_text(errors="replace")
    return BenchRun(folder, header.group(1), float(header.group(2)),
                    float(temperature.group(1)) if temperature else float(header.group(3)),
                    params, params[supply_name], int(sample.group(1)) if sample else 0,
                    int(seed.group(1)) if seed else 0, read_figures(text), deck)


def bench_runs(run_folder, bench):
    """Every run of a bench under a run folder, in folder order."""
    folder = Path(run_folder) / "spec" / bench
    if not folder.is_dir():
        return []
    return [read_bench_run(path) for path in sorted(folder.iterdir()) if path.is_dir()]


def figure_of(bench_run, name):
    if name not in bench_run.figures:
        raise DatasheetError(f"{bench_run.folder}: no {name} printed")
    return bench_run.figures[name]


def provenance(run_folder, bench):
    """What a bench simulated: model, schematic or extracted layout."""
    if bench == "seq_flow":
        return "routed sequencer layout (OpenROAD, OpenSTA with extracted parasitics)"
    if bench == "seq_reset":
        return "sequencer RTL with the kit's cell delays"
    if bench == "model":
        return "real-number model, against transistors with the extracted column"
    if bench == "model_margin":
        return "real-number model, fitted to block runs on the extracted column"
    if bench == "march":
        return "sequencer RTL around the real-number array model, fitted to block runs on the extracted column"
    folder = Path(run_folder) / "spec" / bench
    cells = sorted(folder.glob("*/cells.spice")) if folder.is_dir() else []
    if not cells:
        return "no run"
    # kit cells are left out of the words: a drawn block's configuration extracts them too
    text = cells[0].read_text(errors="replace")
    extracted = [name for name in re.findall(r"^\* (\w+), extracted by Magic", text, re.M)
                 if not name.startswith("sg13g2_")]
    if not extracted:
        return "schematic"
    names = " and ".join(extracted)
    others = {name for name in re.findall(r"^\.subckt (\w+)", text, re.M) if not name.startswith("sg13g2_")}

    # the routed sequencer is inlined in the deck, and only its clock tree names it
    decks = sorted(folder.glob("*/run.sp"))
    if decks and "clkbuf_" in decks[0].read_text(errors="replace"):
        return (f"extracted {names} and the routed sequencer with its extracted wire capacitance, "
                "other blocks from their schematics")
    if others - set(extracted):
        return f"extracted {names}, other blocks from their schematics"
    return f"extracted layout of the {names}"


# Clock and input timing of the decks

def pwl_edges(deck, name):
    """Times (ns) and levels of the PWL source of one macro input, at half swing."""
    match = re.search(rf"^Vsrc_{name}\s+\S+\s+0\s+(?:\+\s*)?PWL\((.*?)\)", deck, re.M | re.S)
    if not match:
        return None
    text = match.group(1).replace("\n+", " ")
    points = re.findall(rf"({NUMBER})n\s+(\{{\w+\}}|0)", text)
    if not points:
        raise DatasheetError(f"PWL of {name} unreadable")
    levels = [(float(time_ns), 0 if level == "0" else 1) for time_ns, level in points]
    edges = []
    for (first, low), (second, high) in zip(levels, levels[1:]):
        if low != high:
            edges.append(((first + second) / 2, high))
    return levels[0][1], edges


def clock_timing(deck):
    """Period, shortest high and low time (ns) and mode of a macro deck's clock."""
    clock = pwl_edges(deck, "clk")
    speed = pwl_edges(deck, "speed")
    if clock is None or speed is None:
        return None
    _, edges = clock
    rises = [time_ns for time_ns, level in edges if level == 1]
    highs, lows = [], []
    for (start, level), (stop, _) in zip(edges, edges[1:]):
        (highs if level == 1 else lows).append(stop - start)
    if len(rises) < 2 or not highs or not lows:
        raise DatasheetError("the clock has fewer than two cycles")
    periods = [second - first for first, second in zip(rises, rises[1:])]

    # inputs settle before each clock rise, and hold after it
    setups, holds = [], []
    for name in ["cen", "wen", "speed"] + [f"a{b}" for b in range(4)] + [f"d{b}" for b in range(16)]:
        source = pwl_edges(deck, name)
        if source is None:
            continue
        for time_ns, _ in source[1]:
            before = [rise for rise in rises if rise >= time_ns]
            after = [rise for rise in rises if rise < time_ns]
            if before:
                setups.append(before[0] - time_ns)
            if after:
                holds.append(time_ns - after[-1])
    mode = "fast" if speed[0] == 1 else "economy"
    return {"period": min(periods), "high": min(highs), "low": min(lows), "mode": mode,
            "setup": min(setups) if setups else None, "hold": min(holds) if holds else None}


def bench_load(deck):
    """Kit cells that drive the macro's inputs and load its outputs, and the wire on each Q."""
    driver = re.search(r"^Xin_clk\s+CLK\s+\S+\s+\S+\s+\S+\s+(\w+)", deck, re.M)
    receiver = re.search(r"^Xload_q0\s+\S+\s+Q0\s+\S+\s+\S+\s+(\w+)", deck, re.M)
    wire = re.search(rf"^Cwire_q0\s+Q0\s+0\s+({NUMBER})f\s*$", deck, re.M)
    if not (driver and receiver and wire):
        raise DatasheetError("the deck has no buffered CLK input, no load on Q0 or no wire on Q0")
    return {"driver": driver.group(1), "receiver": receiver.group(1), "wire_ff": float(wire.group(1))}


def bench_clocks(run_folders, benches):
    """Shortest clock times of every run of the benches, by mode."""
    timing = {}
    for folder in run_folders:
        for bench in benches:
            for bench_run in bench_runs(folder, bench):
                clock = clock_timing(bench_run.deck)
                if clock is None:
                    continue
                entry = timing.setdefault(clock["mode"], {"period": math.inf, "high": math.inf, "low": math.inf,
                                                          "setup": math.inf, "hold": math.inf, "benches": set()})
                for key in ("period", "high", "low", "setup", "hold"):
                    if clock[key] is not None:
                        entry[key] = min(entry[key], clock[key])
                entry["benches"].add(bench)
    return timing


# Input timing of the routed sequencer

def sta_preamble(script):
    """The lines of the flow's own STA script that load the design and its constraints."""
    lines = []
    for line in Path(script).read_text().splitlines():
        lines.append(line)
        if line.startswith("read_sdc"):
            return lines
    raise DatasheetError(f"{script}: no read_sdc line")


# Bisect the data inputs' delay against CLK for the latest arrival that meets every setup
# check and the earliest change that meets every hold check. The input latch borrows time,
# so its own check reads exactly 0 over a range, and only a slack below 0 anywhere counts.
INPUT_SEARCH = """
set data_inputs [get_ports {%s}]
set period [get_property [get_clocks clk] period]
puts "period $period"
puts "worst slack max [worst_slack -max]"
puts "worst slack min [worst_slack -min]"

set low 0.0
set high $period
set_input_delay -clock clk -max $low $data_inputs
if {[worst_slack -max] < -1e-6} {
  puts "input setup fails at every arrival"
  exit 1
}
while {$high - $low > 0.0002} {
  set middle [expr {($low + $high) / 2.0}]
  set_input_delay -clock clk -max $middle $data_inputs
  if {[worst_slack -max] >= -1e-6} { set low $middle } else { set high $middle }
}
puts "input setup [expr {$period - $low}]"
set_input_delay -clock clk -max $high $data_inputs
puts "== input setup path"
report_checks -path_delay max -format end -digits 4
report_checks -path_delay max -digits 4

set low [expr {-$period}]
set high $period
set_input_delay -clock clk -min $high $data_inputs
if {[worst_slack -min] < -1e-6} {
  puts "input hold fails at every change"
  exit 1
}
while {$high - $low > 0.0002} {
  set middle [expr {($low + $high) / 2.0}]
  set_input_delay -clock clk -min $middle $data_inputs
  if {[worst_slack -min] >= -1e-6} { set high $middle } else { set low $middle }
}
puts "input hold $high"
set_input_delay -clock clk -min $low $data_inputs
puts "== input hold path"
report_checks -path_delay min -digits 4
"""


def failing_path(text, section):
    """Start and end point of the path with the lowest slack below 0 in a section of the log."""
    part = text.split(f"== {section}", 1)
    if len(part) < 2:
        raise DatasheetError(f"no {section} in the STA log")
    worst = None
    for block in part[1].split("\n== ", 1)[0].split("Startpoint: ")[1:]:
        slack = re.search(rf"^\s*({NUMBER})\s+slack \(VIOLATED\)", block, re.M)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        if slack and end and (worst is None or float(slack.group(1)) < worst[0]):
            worst = (float(slack.group(1)), f"{block.split()[0]} to {end.group(1)}")
    if worst is None:
        raise DatasheetError(f"the {section} in the STA log has no failing path")
    return worst[1]


def input_timing_from_log(text):
    """Setup and hold (ns) of the data inputs against CLK rising, from one corner's search."""
    figures = {}
    for name in ("period", "worst slack max", "worst slack min", "input setup", "input hold"):
        match = re.search(rf"^{name} ({NUMBER})$", text, re.M)
        if not match:
            raise DatasheetError(f"no '{name}' in the STA log")
        figures[name] = float(match.group(1))
    return {
        "period": figures["period"],
        "setup": figures["input setup"],
        "setup_path": failing_path(text, "input setup path"),
        "hold": figures["input hold"],
        "hold_path": failing_path(text, "input hold path"),
        "worst_setup": figures["worst slack max"],
        "worst_hold": figures["worst slack min"],
    }


def input_timing(flow_folder, work):
    """Time the data inputs of the routed sequencer at each corner that the flow timed."""
    if not shutil.which("sta"):
        raise DatasheetError("sta is not on the PATH")
    scripts = sorted(Path(flow_folder).glob("sta_*.tcl"))
    if not scripts:
        raise DatasheetError(f"{flow_folder}: no STA script of the flow")
    work.mkdir(parents=True, exist_ok=True)
    timing = {}
    for script in scripts:
        corner = script.stem.removeprefix("sta_")
        path = work / f"sta_inputs_{corner}.tcl"
        path.write_text("\n".join(sta_preamble(script)) + INPUT_SEARCH % DATA_INPUTS)
        print(f"datasheet: timing the data inputs at the {corner} corner", flush=True)
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], cwd=work,
                                capture_output=True, text=True, timeout=300)
        (work / f"sta_inputs_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise DatasheetError(f"sta exited with {result.returncode} at the {corner} corner "
                                 f"(log {relative(work / f'sta_inputs_{corner}.log')})")
        timing[corner] = input_timing_from_log(result.stdout)
        liberty = re.search(r"_(\d)p(\d+)V_(m?)(\d+)C\.lib", path.read_text())
        if not liberty:
            raise DatasheetError(f"{script}: no Liberty file named by its voltage and temperature")
        volts, hundredths, minus, degrees = liberty.groups()
        timing[corner]["liberty"] = f"{volts}.{hundredths} V, {'-' if minus else ''}{degrees} C"
    return timing


def sta_setting(sdc):
    """Derate and clock uncertainty of the flow's constraints, in words."""
    text = Path(sdc).read_text()
    derate = re.search(rf"^set_timing_derate -late ({NUMBER})", text, re.M)
    uncertainty = re.search(rf"^set_clock_uncertainty -setup ({NUMBER})", text, re.M)
    if not (derate and uncertainty):
        raise DatasheetError(f"{sdc}: no late derate or setup uncertainty")
    return (f" with its constraints' {100 * (float(derate.group(1)) - 1):.0f} % derate and "
            f"{float(uncertainty.group(1)):g} ns of setup uncertainty between opposite clock edges")


def flow_figures(run_folder):
    """Printed figures and each corner's slacks of a run's seq_flow bench, or None where it has none."""
    folders = sorted(path for path in (Path(run_folder) / "spec" / "seq_flow").glob("*") if path.is_dir())
    if not folders:
        return None
    logs = [folder / "command.log" for folder in folders if (folder / "command.log").is_file()]
    if not logs:
        raise DatasheetError(f"{folders[0]}: no command.log of the seq_flow bench")
    log = logs[0].read_text(errors="replace")
    corners = {}
    for corner, body in re.findall(r"timing the routed block at the (\w+) corner\n(.*?)(?=\ntiming the|\nworst setup)",
                                   log, re.S):
        setup = re.search(rf"setup ({NUMBER}) ns", body)
        hold = re.search(rf"hold ({NUMBER}) ns", body)
        if not (setup and hold):
            raise DatasheetError(f"{logs[0]}: no slacks of the {corner} corner")
        corners[corner] = (float(setup.group(1)), float(hold.group(1)))
    figures = read_figures(log)
    for name in ("setup_slack_ns", "hold_slack_ns", "reset_recovery_ns"):
        if name not in figures:
            raise DatasheetError(f"{logs[0]}: no {name} printed")
    constraint = re.search(rf"^RST_N needs {NUMBER} ns before CLK, constrained to ({NUMBER}) ns$", log, re.M)
    if not constraint:
        raise DatasheetError(f"{logs[0]}: no recovery constraint printed")
    return {"log": logs[0], "figures": figures, "corners": corners,
            "recovery_constraint": float(constraint.group(1))}


# Hold SNM square

def snm_square(q_forced, qb_read, qb_forced, q_read):
    """Lower left corner and side (V) of the largest square in the smaller lobe."""
    def rotate(x, y):
        u = (y - x) / math.sqrt(2.0)
        w = (x + y) / math.sqrt(2.0)
        order = np.argsort(u, kind="stable")
        return u[order], w[order]

    u_first, w_first = rotate(np.asarray(q_forced), np.asarray(qb_read))
    u_second, w_second = rotate(np.asarray(q_read), np.asarray(qb_forced))
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    first = np.interp(grid, u_first, w_first)
    second = np.interp(grid, u_second, w_second)
    gap = first - second

    # split at the crossings as the measurement does, then take the widest gap of each lobe
    sign = np.sign(gap)
    nonzero = np.flatnonzero(sign != 0)
    changes = nonzero[1:][sign[nonzero[1:]] != sign[nonzero[:-1]]]
    if changes.size != 3:
        raise DatasheetError(f"butterfly curves cross {changes.size} times, 3 expected")
    squares = []
    for start, stop in ((changes[0], changes[1]), (changes[1], changes[2])):
        index = start + int(np.argmax(np.abs(gap[start:stop])))
        corners = []
        for w in (first[index], second[index]):
            corners.append(((w - grid[index]) / math.sqrt(2.0), (w + grid[index]) / math.sqrt(2.0)))
        side = abs(gap[index]) / math.sqrt(2.0)
        squares.append((side, min(corners[0][0], corners[1][0]), min(corners[0][1], corners[1][1])))
    side, x, y = min(squares)
    return x, y, side


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 100})
    return plt


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3", wrap=True)
    figure.savefig(path, metadata={"Software": None})
    size = path.stat().st_size
    print(f"datasheet: wrote {relative(path)} ({size // 1024} kB)", flush=True)
    if size > 80 * 1024:
        raise DatasheetError(f"{path}: {size // 1024} kB, too large for the document")


def plot_access(points, limits, path, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    figure.subplots_adjust(bottom=0.24, left=0.1, right=0.97, top=0.93)
    for mode, marker in (("fast", "o"), ("economy", "s")):
        supplies = [supply for supply, _ in points[mode]]
        axes.plot(supplies, [access for _, access in points[mode]], marker=marker, label=f"{mode} mode")
        limit_supply, limit = limits[mode]
        axes.plot([limit_supply], [limit], marker="_", markersize=18, color="0.3")
        axes.annotate(f"limit {limit:g} ns at {limit_supply:g} V", (limit_supply, limit),
                      textcoords="offset points", xytext=(12, -3), fontsize=7, color="0.3")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_ylim(0, 1.15 * max(limit for _, limit in limits.values()))
    axes.legend(loc="lower left")
    axes.set_title("Read access against supply, slow corner, 0 C")
    save(figure, path, caption)
    plt.close(figure)


def plot_butterfly(curves, square, snm_mv, path, caption):
    plt = pyplot()
    q_forced, qb_read, qb_forced, q_read = curves
    figure, axes = plt.subplots(figsize=(4.2, 4.4))
    figure.subplots_adjust(bottom=0.2, left=0.15, right=0.95, top=0.93)
    axes.plot(q_forced, qb_read, label="QB with Q forced")
    axes.plot(q_read, qb_forced, label="Q with QB forced")
    x, y, side = square
    axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, color="C3", linewidth=1.2))
    axes.annotate(f"hold SNM\n{snm_mv:.0f} mV", (x + side / 2, y + side / 2), ha="center", va="center",
                  color="C3", fontsize=7)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title("Butterfly curve in hold, 0.95 V")
    save(figure, path, caption)
    plt.close(figure)


def plot_write_margin(samples, limits, path, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.2))
    figure.subplots_adjust(bottom=0.25, left=0.1, right=0.97, top=0.92)
    for row, (supply, margins) in enumerate(sorted(samples.items(), reverse=True)):
        mean = sum(margins) / len(margins)
        sigma = math.sqrt(sum((margin - mean) ** 2 for margin in margins) / (len(margins) - 1))
        axes.plot(margins, [row] * len(margins), "o", alpha=0.6, color=f"C{row}")
        axes.plot([mean - 3 * sigma] * 2, [row - 0.3, row + 0.3], color=f"C{row}")
        axes.annotate(f"mean - 3 sigma {mean - 3 * sigma:.1f} mV", (mean - 3 * sigma, row + 0.3),
                      textcoords="offset points", xytext=(2, 0), fontsize=7, color=f"C{row}")
        limit = limits.get(supply)
        if limit is not None:
            axes.plot([limit] * 2, [row - 0.4, row + 0.4], "--", color="0.4")
            axes.annotate(f"limit {limit:g} mV", (limit, row - 0.4), textcoords="offset points",
                          xytext=(2, -2), fontsize=7, color="0.3")
    axes.set_yticks(range(len(samples)))
    axes.set_yticklabels([f"{supply:g} V" for supply in sorted(samples, reverse=True)])
    axes.set_ylim(-0.7, len(samples) - 0.3)
    axes.set_xlim(0, None)
    axes.set_xlabel("write margin (mV)")
    axes.set_title("Write margin of 30 mismatch samples, slow corner, 0 C")
    save(figure, path, caption)
    plt.close(figure)


def plot_standby(points, limit, path, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    figure.subplots_adjust(bottom=0.24, left=0.1, right=0.97, top=0.93)
    temperatures = [point["temp"] for point in points]
    for key, label in (("idd_zeros_ua", "all zeros"), ("idd_ones_ua", "all ones"),
                       ("idd_checkerboard_ua", "checkerboard")):
        axes.plot(temperatures, [point[key] for point in points], marker="o", label=f"VDD, {label}")
    axes.plot(temperatures, [point["idd_sequencer_ua"] for point in points], marker="^", linestyle=":",
              label="VDDL (sequencer), worst pattern")
    axes.plot([temperatures[-1]], [limit], marker="_", markersize=20, linestyle="none", color="0.3",
              label=f"VDD limit, {limit:g} uA at {temperatures[-1]:g} C")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("standby current (uA)")
    axes.legend(loc="upper left", fontsize=7)
    axes.set_title("Standby current against temperature, fast corner, 1.05 V")
    save(figure, path, caption)
    plt.close(figure)


# Document

NOT_CHARACTERISED = "not characterised"


def spread(values, digits=None):
    values = sorted(set(values))
    return ", ".join(f"{value:g}" if digits is None else f"{value:.{digits}f}" for value in values)


def corner_of(bench_run):
    return bench_run.folder.name.split("_")[0]


def conditions(runs):
    """Corner, supply, temperature and samples of a set of bench runs, in words."""
    corners = sorted({f"{corner_of(run)} ({run.process})" for run in runs})
    parts = [f"{' and '.join(corners)} corner", f"{spread((run.supply for run in runs), 2)} V"]
    parts.append(f"{spread(run.temp for run in runs)} C")
    samples = sorted({run.sample for run in runs if run.sample})
    each = " each" if len(runs) > len(samples) else ""
    parts.append(f"{len(samples)} mismatch samples{each} (seeds {min(run.seed for run in runs)} to "
                 f"{max(run.seed for run in runs)})" if samples else "nominal devices")
    return ", ".join(parts)


@dataclass
class Sweep:
    name: str
    folder: Path
    stamp: dict
    runs: list

    def commit(self):
        return describe_commit(self.stamp["commit"], self.stamp["changed"])


def read_sweep(name):
    folder = SWEEP_FOLDER / name
    stamp = read_stamp(folder)
    runs = bench_runs(folder, SWEEPS[name][0])
    if not runs:
        raise DatasheetError(f"{folder}: no run of {SWEEPS[name][0]}")
    return Sweep(name, folder, stamp, runs)


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


class Document:
    def __init__(self, potbuf, column, sweeps, flow, inputs, outputs):
        self.potbuf = potbuf
        self.column = column
        self.sweeps = sweeps
        self.flow = flow
        self.inputs = inputs
        self.outputs = outputs
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def paragraph(self, text):
        self.lines += [text, ""]

    def row_result(self, run, name, digits=2):
        """Worst value of a spec row with its unit and where, or not characterised."""
        row = run.row(name) if run else None
        if row is None:
            return NOT_CHARACTERISED
        return f"{float(row['Worst']):.{digits}f} {row['Unit']} ({row['Where']})".replace("  ", " ")

    def row_sentence(self, name, digits, template):
        """A sentence on the value of a sign-off row, or one that says it is not characterised."""
        row = self.potbuf.row(name)
        if row is not None:
            unit = f" {row['Unit']}" if row["Unit"] else ""
            return template.format(value=f"{float(row['Worst']):.{digits}f}{unit}", where=row["Where"])
        about = self.potbuf.config["specs"][name].get("about", name)
        return f"The row '{about}' is {NOT_CHARACTERISED} in {relative(self.potbuf.folder)}."

    def row_short(self, run, name, digits):
        """Worst value of a spec row, its unit and where, for use within a sentence."""
        row = run.row(name)
        if row is None:
            return NOT_CHARACTERISED
        unit = f" {row['Unit']}" if row["Unit"] else ""
        return f"{float(row['Worst']):.{digits}f}{unit} at {row['Where']}"

    def row_values(self, run, name, digits=3):
        """Each value of a spec row with where it was taken, or not characterised."""
        row = run.row(name)
        if row is None:
            return NOT_CHARACTERISED
        values = run.values_of(name) or [{"value": float(row["Worst"]), "where": row["Where"]}]
        return ", ".join(f"{entry['value']:.{digits}f} {row['Unit']} ({entry['where']})" for entry in values)

    def limit(self, name, config=None):
        spec = (config or self.potbuf.config)["specs"][name]
        return spec.get("max", spec.get("min"))

    # Sections

    def opening(self):
        self.add(f"<!-- Generated by scripts/datasheet.py (make datasheet) from {relative(self.potbuf.folder)}, "
                 f"{relative(self.column.folder)} and the runs in {relative(SWEEP_FOLDER)}. "
                 "Edit the script, not this file. -->", "")
        self.add("# potbuf datasheet", "")
        self.paragraph(
            "potbuf is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 for the packet buffer of a "
            "low-power radio transceiver. Each word is one row of 16 single-bitline 8T cells, so there is no "
            "column multiplexer and no half-selected cell. A series device on WWLB cuts the cell's feedback "
            "during a write, so one bitline writes both values through an NMOS access device. Reads are "
            "self-timed by a replica bitline whose load follows the SPEED pin, and a write ends on the "
            "sequencer's own delay chain, so neither access depends on the clock's high time.")
        self.paragraph(
            "You run the macro in one of two modes, chosen by SPEED, and it holds its data with the clock "
            "stopped at the economy supply. The read access column below is the worst figure of the sign-off "
            "run over both ends of the temperature range.")
        rows = []
        for (mode, speed, (low, high), clock), name in zip(MODES, ("read_fast", "read_eco")):
            rows.append([mode, speed, f"{low:.2f} to {high:.2f} V", clock,
                         f"at most {self.limit(name):g} ns", self.row_result(self.potbuf, name)])
        rows.append(["Standby", "x", f"{STANDBY_SUPPLY[0]:.2f} to {STANDBY_SUPPLY[1]:.2f} V", "stopped",
                     f"at most {self.limit('standby'):g} uA of standby current",
                     self.row_result(self.potbuf, "standby", 3)])
        self.add(*table(["Mode", "SPEED", "Supply", "Clock", "Specification (slow corner for reads)",
                         "Sign-off result"], rows), "")
        self.paragraph(
            "The macro is specified from 0 to 85 C. Every macro testbench simulates the drawn column as "
            "Magic extracts it, with the sequencer as routed by the OpenROAD flow (its cells from the kit's "
            "SPICE and one capacitor for each net's extracted wire) and the decoder, replica and the other "
            "leaf cells from their schematics, and the cell testbenches simulate the bit cell's schematic. "
            "Each figure below says "
            "which of these it comes from and names its run, and the runs are listed at the end.")

    def pins(self):
        self.add("## Pins", "")
        self.add(*table(["Pin", "Direction", "Function"], [
            ["CLK", "in", "Rising edge registers the inputs and starts an access"],
            ["CEN", "in", "Chip enable, active low, registered"],
            ["WEN", "in", "Write enable, active low, registered (high reads)"],
            ["A[3:0]", "in", "Word address, registered"],
            ["D[15:0]", "in", "Write data, registered"],
            ["SPEED", "in", "1 fast mode, 0 economy mode, registered at every rising CLK edge"],
            ["RST_N", "in", "Asynchronous reset of the sequencer, active low, released while CLK is low"],
            ["Q[15:0]", "out", "Read data from the sense latches, held until the next read"],
            ["VDD", "supply", "Array and analog periphery"],
            ["VDDL", "supply", "Sequencer standard cells, at the same voltage as VDD"],
            ["VSS", "ground", "Common ground"],
        ]), "")
        load = self.inputs["load"]
        self.paragraph(
            "VDDL is a pin of its own so that the standby and read energy figures can leave the sequencer "
            f"out. The figures hold for inputs driven by a {load['driver']} cell and for each Q loaded by the "
            f"input of a {load['receiver']} cell and {load['wire_ff']:g} fF of wire, as in the testbenches.")

    def operation(self):
        self.add("## Operation", "")
        self.paragraph(
            "You start an access with CEN low at a rising CLK edge, which registers CEN, WEN, A, D and "
            "SPEED. With CEN high the cycle is idle, and the bitlines float so that a cell leaks only into "
            "its own bitline.")
        self.paragraph(
            "In a read, a short precharge pulse (PRE_B low) restores every bitline, then the selected read "
            "word line and the replica's word line rise, and cells holding 0 discharge their bitlines. When "
            "the replica bitline crosses its detector's trip point, DONE ends the word line and starts a "
            "STROBE pulse, in which the sense latches capture. The latches drive Q with the word read and hold "
            "it until the next read.")
        self.paragraph(
            "In a write, the write drivers put the registered data on every bitline, WWLB of the selected "
            "row falls, and its WWL rises for a window timed by the sequencer's delay chain, which is longer "
            "in economy mode. WWLB falls before WWL rises and returns after it falls, so the cell's feedback "
            "is cut for the whole write. The falling CLK edge only re-arms the sequencer, so you can stop "
            "the clock high or low after any cycle.")

    def timing(self):
        self.add("## Timing", "")
        clocks = self.inputs["clocks"]
        sta = self.inputs["sta"]
        recovery = self.flow["figures"]["reset_recovery_ns"] if self.flow else None
        rows = []

        # clock figures that the testbenches ran with
        def clock_cell(mode, key):
            entry = clocks.get(mode)
            return NOT_CHARACTERISED if entry is None else f"{entry[key]:.2f} ns"

        benches = " and ".join(", ".join(f"`{name}`" for name in sorted(clocks[mode]["benches"]))
                               for mode in ("fast", "economy") if mode in clocks)
        rows.append(["Clock period, tested", clock_cell("fast", "period"), clock_cell("economy", "period"),
                     f"shortest period in the decks of {benches or 'no run'}"])
        rows.append(["CLK high time, tested", clock_cell("fast", "high"), clock_cell("economy", "high"),
                     "shortest high time in the same decks, at half swing"])
        rows.append(["CLK low time, tested", clock_cell("fast", "low"), clock_cell("economy", "low"),
                     "shortest low time in the same decks, at half swing"])

        # inputs against CLK from the routed sequencer
        setting = self.inputs["sta_setting"]
        if sta:
            def corners(key):
                ordered = sorted(sta, key=lambda corner: -sta[corner][key])
                return ", ".join(f"{sta[corner][key]:.3f} ns ({corner} Liberty, {sta[corner]['liberty']})"
                                 for corner in ordered)
            worse_setup = max(sta, key=lambda corner: sta[corner]["setup"])
            worse_hold = max(sta, key=lambda corner: sta[corner]["hold"])
            rows.append(["Setup of CEN, WEN, A, D and SPEED before CLK rises", corners("setup"), NOT_CHARACTERISED,
                         f"STA of the routed sequencer{setting}, latest input arrival that meets every setup "
                         f"check; the first check to fail is {sta[worse_setup]['setup_path']}"])
            rows.append(["Hold of CEN, WEN, A, D and SPEED after CLK rises", corners("hold"), NOT_CHARACTERISED,
                         f"the same STA, earliest input change that meets every hold check; the first check to "
                         f"fail is {sta[worse_hold]['hold_path']}"])
        else:
            for name in ("Setup of CEN, WEN, A, D and SPEED before CLK rises",
                         "Hold of CEN, WEN, A, D and SPEED after CLK rises"):
                rows.append([name, NOT_CHARACTERISED, NOT_CHARACTERISED,
                             f"{relative(self.potbuf.folder)} has no run of the `seq_flow` bench"])
        rows.append(["Inputs settled before CLK rises, tested", clock_cell("fast", "setup"),
                     clock_cell("economy", "setup"), "latest input edge before a CLK rise in the same decks"])
        rows.append(["Inputs held after CLK rises, tested", clock_cell("fast", "hold"),
                     clock_cell("economy", "hold"), "earliest input edge after a CLK rise in the same decks"])
        if self.potbuf.row("read_fast") or self.potbuf.row("read_eco"):
            source = f"sign-off rows at 1.08 V and 0.95 V; {provenance(self.potbuf.folder, 'access_fast')}"
        else:
            source = f"{relative(self.potbuf.folder)} has no read access row"
        rows.append(["CLK to Q (read access), slow corner", self.row_values(self.potbuf, "read_fast"),
                     self.row_values(self.potbuf, "read_eco"), source])
        if self.flow:
            recovery = (f"{self.flow['figures']['reset_recovery_ns']:.3f} ns, constrained to "
                        f"{self.flow['recovery_constraint']:g} ns")
            source = "STA of the routed sequencer, longest path from the rise of RST_N, worse Liberty corner"
        else:
            recovery = NOT_CHARACTERISED
            source = f"{relative(self.potbuf.folder)} has no run of the `seq_flow` bench"
        rows.append(["RST_N release before CLK rises (recovery)", recovery, NOT_CHARACTERISED, source])
        self.add(*table(["Parameter", "Fast mode", "Economy mode", "From"], rows), "")
        self.paragraph(
            "The clock and input times marked tested are those that the testbenches ran with, so they are "
            "tested values and not guaranteed limits. The testbenches and the STA both take the routed "
            "sequencer with its clock tree. The standard cells "
            "have no Liberty view at the economy supply, so no setup, hold or recovery figure is "
            "characterised in economy mode. A negative hold figure means that an input may already change "
            "that long before CLK rises.")

    def access(self):
        fast, eco = self.sweeps["access_fast"], self.sweeps["access_eco"]
        self.add("### Read access against supply", "")
        points = {"fast": [], "economy": []}
        rows = []
        for mode, sweep in (("fast", fast), ("economy", eco)):
            for bench_run in sorted(sweep.runs, key=lambda run: run.supply):
                access = figure_of(bench_run, "t_access_ns")
                errors = figure_of(bench_run, "bit_errors")
                points[mode].append((bench_run.supply, access))
                rows.append([mode, f"{bench_run.supply:.2f} V", f"{access:.3f} ns", f"{errors:g}"])
        worse = self.inputs["worse_access_temperature"]
        if worse is None:
            note = f"{relative(self.potbuf.folder)} holds no read access runs at two temperatures to compare."
        elif worse == 0:
            note = "0 C gave the slower fast-mode read at the slow corner in the sign-off run."
        else:
            note = (f"Note that the sign-off run's slower fast-mode read at the slow corner came at {worse:g} C, "
                    "not at 0 C.")
        self.paragraph(
            "You can run fast mode anywhere in its supply range, and the read access falls as the supply "
            f"rises. The sweep runs both access testbenches at the slow corner and 0 C. {note}")
        caption = (f"`access_fast` and `access_eco`, {conditions(fast.runs + eco.runs)}, commit "
                   f"{fast.commit()}; {provenance(fast.folder, 'access_fast')}.")
        limits = {"fast": (MODES[0][2][0], self.limit("read_fast")), "economy": (MODES[1][2][0], self.limit("read_eco"))}
        plot_access(points, limits, self.outputs["access"], caption.replace("`", ""))
        self.add(f"![Read access against supply]({self.outputs['access'].name})", "")
        self.paragraph(f"Figure: {caption}")
        self.add(*table(["Mode", "Supply", "Read access", "Bit errors"], rows), "")

    def supplies(self):
        self.add("## Supplies", "")
        rows = [["VDD", f"{mode.lower()} mode", f"{low:.2f} V", f"{high:.2f} V"] for mode, _, (low, high), _ in MODES]
        rows.append(["VDD", "standby (clock stopped)", f"{STANDBY_SUPPLY[0]:.2f} V", f"{STANDBY_SUPPLY[1]:.2f} V"])
        rows.append(["VDDL", "every mode", "VDD", "VDD"])
        self.add(*table(["Supply", "Mode", "Minimum", "Maximum"], rows), "")
        self.paragraph("Keep VDDL at the same voltage as VDD at all times.")

        # standby against temperature
        sweep = self.sweeps["standby"]
        points = []
        for bench_run in sorted(sweep.runs, key=lambda run: run.temp):
            point = {"temp": bench_run.temp}
            for name in ("idd_zeros_ua", "idd_ones_ua", "idd_checkerboard_ua", "idd_ua", "idd_sequencer_ua",
                         "clock_high_errors"):
                point[name] = figure_of(bench_run, name)
            points.append(point)
        self.add("### Standby current", "")
        self.paragraph(
            "With the clock stopped and CEN high, the macro draws its standby current from VDD. The "
            "testbench holds all zeros, all ones and a checkerboard in turn, and the standby figure is the "
            "worst of the three. The sequencer's current from VDDL is shown beside it and is not part of "
            "the figure. The sequencer draws more than the array when hot, so budget both. "
            f"{self.row_sentence('standby', 3, 'The sign-off row gives {value} at {where}.')}")
        caption = (f"`standby`, {conditions(sweep.runs)}, commit {sweep.commit()}; "
                   f"{provenance(sweep.folder, 'standby')}.")
        plot_standby(points, self.limit("standby"), self.outputs["standby"], caption.replace("`", ""))
        self.add(f"![Standby current against temperature]({self.outputs['standby'].name})", "")
        self.paragraph(f"Figure: {caption}")
        rows = [[f"{point['temp']:g} C", f"{point['idd_zeros_ua']:.4f}", f"{point['idd_ones_ua']:.4f}",
                 f"{point['idd_checkerboard_ua']:.4f}", f"{point['idd_ua']:.4f}",
                 f"{point['idd_sequencer_ua']:.4f}"] for point in points]
        self.add(*table(["Temperature", "All zeros (uA)", "All ones (uA)", "Checkerboard (uA)", "Worst (uA)",
                         "VDDL, sequencer, worst pattern (uA)"], rows), "")

    def results(self):
        self.add("## Sign-off results", "")
        run = self.potbuf
        if run.report:
            verdict = f"ended in SIGNOFF {run.report['verdict']}"
        else:
            verdict = "is no sign-off, so rows that it did not simulate are not characterised"
        self.paragraph(
            f"The table is the specification table that `{run.kind()}` left in {relative(run.folder)} "
            f"(commit {run.commit}), which {verdict}. Status is as the run printed it, and the last column says what each row "
            "simulated.")
        rows = []
        for name, spec in run.config["specs"].items():
            row = run.row(name)
            bench = spec["figure"].split(".")[0]
            source = "" if row is None else f"`{bench}`, {provenance(run.folder, bench)}"
            limit = f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"
            unit = spec.get("unit", "")
            result = NOT_CHARACTERISED if row is None else f"{row['Worst']} {unit}".strip()
            rows.append([spec.get("about", name), f"{limit} {unit}".strip(), result,
                         "" if row is None else row["Where"], "" if row is None else row["Status"], source])
        for name, spec in self.column.config["specs"].items():
            row = self.column.row(name)
            bench = spec["figure"].split(".")[0]
            limit = f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"
            rows.append([spec.get("about", name), f"{limit} {spec.get('unit', '')}".strip(),
                         NOT_CHARACTERISED if row is None else f"{row['Worst']} {spec.get('unit', '')}".strip(),
                         "" if row is None else row["Where"], "" if row is None else row["Status"],
                         f"`{bench}`, {provenance(self.column.folder, bench)}"])
        self.add(*table(["Row", "Limit", "Result", "Where", "Status", "From"], rows), "")

    def margins(self):
        self.add("## Cell margins", "")
        sweep = self.sweeps["hold_snm"]
        bench_run = sweep.runs[0]
        curves = (snm.read_curve(str(bench_run.folder / "butterfly_q.dat"))
                  + snm.read_curve(str(bench_run.folder / "butterfly_qb.dat")))
        snm_v = snm.hold_snm(*curves)
        square = snm_square(*curves)
        if abs(square[2] - snm_v) > 1e-9:
            raise DatasheetError(f"the drawn square ({square[2]:.6f} V) is not the measured SNM ({snm_v:.6f} V)")
        printed = figure_of(bench_run, "snm_mv")
        if abs(printed - snm_v * 1e3) > 0.01:
            raise DatasheetError(f"{bench_run.folder}: snm_mv {printed} against {snm_v * 1e3:.2f} from the curves")
        self.add("### Hold SNM", "")
        self.paragraph(
            "The butterfly curve is taken on one cell in hold (WWL and RWL low, WWLB and BL high), forcing "
            "Q and then QB through a switched resistor. The hold SNM is the side of the largest square in "
            "the smaller lobe. "
            + self.row_sentence("hold_snm", 1, "The sign-off row, mean minus 3 sigma of the mismatch samples at "
                                "the worst corner, gives {value} at {where}."))
        caption = (f"`hold_snm`, {conditions([bench_run])}, commit {sweep.commit()}; "
                   f"{provenance(sweep.folder, 'hold_snm')} of the bit cell. Hold SNM {snm_v * 1e3:.1f} mV.")
        plot_butterfly(curves, square, snm_v * 1e3, self.outputs["butterfly"], caption.replace("`", ""))
        self.add(f"![Butterfly curve]({self.outputs['butterfly'].name})", "")
        self.paragraph(f"Figure: {caption}")

        # write margin samples of the sign-off run
        self.add("### Write margin", "")
        runs = [run for run in bench_runs(self.potbuf.folder, "write_margin")
                if corner_of(run) == "slow" and run.sample]
        samples = {}
        for bench_run in runs:
            samples.setdefault(bench_run.supply, []).append(figure_of(bench_run, "margin_mv"))
        window = ""
        if runs:
            match = re.search(rf"^\.param window=\{{vdd >= ({NUMBER}) \? ({NUMBER})n : ({NUMBER})n\}}",
                              runs[0].deck, re.M)
            if not match:
                raise DatasheetError(f"{runs[0].folder / 'run.sp'}: no word-line window")
            window = (f" ({match.group(2)} ns from {match.group(1)} V up, {match.group(3)} ns below, "
                      "in this testbench)")
        self.paragraph(
            "The write margin is the supply less the lowest word-line level that still writes a cell, "
            "found by bisection within each mismatch sample, for both values, and the smaller of the two. "
            f"The word line is a pulse as long as the shortest write window of the sequencer{window}.")
        if not samples:
            self.paragraph(f"The write margin distribution is {NOT_CHARACTERISED}: {relative(self.potbuf.folder)} "
                           "holds no mismatch runs of `write_margin` at the slow corner.")
            self.outputs.pop("write_margin")
            return
        limits, stretch = {}, set()
        for name in ("write_margin", "write_margin_eco"):
            spec = self.potbuf.config["specs"][name]
            limits[spec["at"]["vdd"]] = spec["min"]
            if spec.get("stretch"):
                stretch.add(spec["at"]["vdd"])
        caption = (f"`write_margin`, {conditions(runs)}, from {relative(self.potbuf.folder)} "
                   f"(commit {self.potbuf.commit}); {provenance(self.potbuf.folder, 'write_margin')} of the bit cell.")
        plot_write_margin(samples, limits, self.outputs["write_margin"], caption.replace("`", ""))
        self.add(f"![Write margin distribution]({self.outputs['write_margin'].name})", "")
        self.paragraph(f"Figure: {caption}")
        rows = []
        for supply, margins in sorted(samples.items()):
            mean = sum(margins) / len(margins)
            sigma = math.sqrt(sum((margin - mean) ** 2 for margin in margins) / (len(margins) - 1))
            rows.append([f"{supply:.2f} V", len(margins), f"{min(margins):.1f}", f"{mean:.1f}", f"{sigma:.1f}",
                         f"{mean - 3 * sigma:.1f}",
                         f"{limits[supply]:g}{' (stretch)' if supply in stretch else ''}" if supply in limits else ""])
        self.add(*table(["Supply", "Samples", "Least (mV)", "Mean (mV)", "Sigma (mV)", "Mean - 3 sigma (mV)",
                         "Limit (mV)"], rows), "")

    def special_cases(self):
        self.add("## Changing mode and supply", "")
        self.paragraph(
            "Change the supply only while CEN is high. Economy mode holds its word line longer, so the clock "
            "must already run at 40 MHz or slower when SPEED falls, and fast mode needs at least 1.08 V. "
            "SPEED is registered at every rising CLK edge, idle cycles included, so a new SPEED takes effect "
            "at the next edge.")
        self.add(*table(["Step", "Fast to economy", "Economy to fast"], [
            ["1", "Hold CEN high", "Hold CEN high"],
            ["2", "Slow CLK to 40 MHz or less", "Raise VDD and VDDL to 1.08 V or more"],
            ["3", "Set SPEED to 0 and give one CLK edge", "Set SPEED to 1 and give one CLK edge"],
            ["4", "Lower VDD and VDDL, to 0.95 V at least", "Raise CLK to 100 MHz at most"],
        ]), "")
        self.paragraph(f"No testbench changes the mode or the supply within a run, so the order above is "
                       f"{NOT_CHARACTERISED} by simulation.")

        self.add("## Special cases", "")
        self.add("### Reset", "")
        recovery = self.flow["figures"]["reset_recovery_ns"] if self.flow else None
        figure = NOT_CHARACTERISED if recovery is None else f"{recovery:.3f} ns at the slower Liberty corner"
        self.paragraph(
            "RST_N forces the phase outputs of the sequencer idle in stages, word lines first, and the input "
            "registers clear at each CLK edge while RST_N is low. Release RST_N while CLK is low and at "
            "least 1.0 ns before the next rise (1.5 ns below 1.08 V), which covers the recovery path of the "
            f"routed sequencer ({figure}, see Timing). "
            + self.row_sentence("logic_reset", 0, "The reset test in Icarus, which resets the sequencer RTL from "
                                "unknown states, during a write and during a read, left {value} outputs unknown.")
            + " " + self.row_sentence("reset_write_cells_fast", 0, "At transistor level, with RST_N asserted "
                                      "inside a fast-mode write at the {where} corner, {value} cells of the other "
                                      "words changed,")
            + " " + self.row_sentence("reset_write_cells_eco", 0, "and {value} in economy mode.")
            + " " + self.row_sentence("reset_recovery_fast", 0, "A read 1.0 ns after RST_N rose read {value} bits "
                                      "wrong in fast mode,")
            + " " + self.row_sentence("reset_recovery_eco", 0, "and a read 1.5 ns after it {value} in economy "
                                      "mode."))
        self.add("### Clock stopped", "")
        self.paragraph(
            "You can stop the clock high or low after any cycle. With the clock stopped high after a read, "
            "the latches hold Q, and with the clock stopped high after a write, the write still ends on the "
            "sequencer's own timing. "
            + self.row_sentence("clock_high_hold", 0, "At the {where} corner the sign-off run lost {value} bits "
                                "of Q 5 us after a read.")
            + " " + self.row_sentence("write_high_idd", 3, "After a write the VDD current 20 us into the stop "
                                      "was {value},")
            + " " + self.row_sentence("write_high_data", 0, "and {value} bits of the word read back wrong."))
        self.add("### Power-up", "")
        self.paragraph(
            "The cells and the sense latches power up in a random state, so Q is undefined until the first "
            "read, and a word read before it was written returns random data. The testbenches start with "
            "RST_N low, give one CLK edge and release RST_N while CLK is low before the first access. Do the "
            "same after power-up.")

    def column_picture(self):
        self.add("## Drawn column", "")
        area = self.column.report["figures"].get("column.area_um2") if self.column.report else None
        self.paragraph(
            "The column slice holds 16 bit cells, the precharge, the write driver and the sense stage, with "
            "every other cell mirrored and the periphery below the array. The macro places 16 of these side "
            "by side. Its drawn area from the column's sign-off run is "
            f"{NOT_CHARACTERISED if area is None else f'{area:.1f} um^2'}.")
        self.add("![Drawn column](column_layout.png)", "")
        self.paragraph(f"Figure: the drawn column in KLayout with the kit's layer colours, implant and marker "
                       f"layers hidden; extracted layout, checked in {relative(self.column.folder)} "
                       f"(commit {self.column.commit}).")

    def runs(self):
        self.add("## Runs", "")
        rows = []
        for run, config in ((self.potbuf, CONFIG), (self.column, COLUMN_CONFIG)):
            if run.report:
                rows.append([relative(run.folder), f"`signoff run {config}`", run.commit,
                             f"SIGNOFF {run.report['verdict']}", "not recorded"])
            else:
                rows.append([relative(run.folder), f"`{run.stamp['command']}`", run.commit,
                             "not a sign-off", f"{run.stamp['cpu_s'] / 60:.1f} min"])
        for sweep in self.sweeps.values():
            rows.append([relative(sweep.folder), f"`{sweep.stamp['command']}`", sweep.commit(),
                         f"{len(sweep.runs)} run{'s' if len(sweep.runs) > 1 else ''}",
                         f"{sweep.stamp['cpu_s'] / 60:.1f} min"])
        if self.flow:
            rows.append([relative(FLOW_FOLDER), "routed sequencer of the `seq_flow` bench in the first "
                         "row, timed again from the data inputs by OpenSTA", self.potbuf.commit,
                         f"{len(self.inputs['sta'])} corners", "not recorded"])
        self.add(*table(["Folder", "Command", "Commit", "Result", "CPU"], rows), "")
        self.paragraph("A commit of a sign-off run is the one whose tracked files equal the inputs that the run's "
                       "report hashed. A commit of the datasheet's own runs is the one checked out when they ran.")

    def write(self):
        self.opening()
        self.pins()
        self.operation()
        self.timing()
        self.access()
        self.supplies()
        self.results()
        self.margins()
        self.special_cases()
        self.column_picture()
        self.runs()
        text = "\n".join(self.lines).rstrip() + "\n"
        return re.sub(r"\n{3,}", "\n\n", text)


MACRO_BENCHES = ["access_fast", "access_eco", "pattern_fast", "pattern_eco", "sim_fast", "sim_eco", "energy",
                 "standby_write_high"]


def worse_access_temperature(run):
    """Temperature of the slower fast-mode read, where the run has the row at more than one."""
    reads = []
    for entry in run.values_of("read_fast"):
        temperature = re.search(rf"\btemp=({NUMBER})", entry["where"])
        if temperature:
            reads.append((entry["value"], float(temperature.group(1))))
    if len({temperature for _, temperature in reads}) < 2:
        return None
    return max(reads)[1]


def build(potbuf_folder, column_folder, output):
    potbuf = read_run(potbuf_folder, CONFIG)
    column = read_run(column_folder, COLUMN_CONFIG)
    sweeps = {name: read_sweep(name) for name in SWEEPS}

    # time the data inputs on the routed block of the run's own flow
    flow = flow_figures(potbuf.folder)
    sta = {}
    if flow:
        sta = input_timing(FLOW_FOLDER, SWEEP_FOLDER / "sta")
        for corner, (setup, hold) in flow["corners"].items():
            if corner not in sta:
                raise DatasheetError(f"{FLOW_FOLDER} has no STA script of the {corner} corner")
            if abs(sta[corner]["worst_setup"] - setup) > 6e-4 or abs(sta[corner]["worst_hold"] - hold) > 6e-4:
                raise DatasheetError(f"{FLOW_FOLDER} is not the routed block of {flow['log']}: worst slacks at "
                                     f"{corner} are {sta[corner]['worst_setup']} and {sta[corner]['worst_hold']} "
                                     f"ns against {setup} and {hold} ns")

    clock_folders = [potbuf.folder, sweeps["access_fast"].folder, sweeps["access_eco"].folder]
    inputs = {"sta": sta, "sta_setting": sta_setting(ROOT / "flow" / "sequencer" / "sequencer.sdc"),
              "clocks": bench_clocks(clock_folders, MACRO_BENCHES),
              "worse_access_temperature": worse_access_temperature(potbuf),
              "load": bench_load(sweeps["access_fast"].runs[0].deck)}
    folder = Path(output).parent
    outputs = {name: folder / f"datasheet_{name}.png" for name in ("access", "standby", "butterfly", "write_margin")}
    document = Document(potbuf, column, sweeps, flow, inputs, outputs)
    text = document.write()

    # drop a picture that this build no longer makes
    for name in ("access", "standby", "butterfly", "write_margin"):
        path = folder / f"datasheet_{name}.png"
        if name not in document.outputs and path.exists():
            path.unlink()
    Path(output).write_text(text)
    print(f"datasheet: wrote {relative(output)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["sweeps", "build"])
    parser.add_argument("--only", nargs="*", default=list(SWEEPS), choices=list(SWEEPS), help="sweeps to run")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--potbuf", default=str(ROOT / "build" / "signoff" / "potbuf"))
    parser.add_argument("--column", default=str(ROOT / "build" / "signoff" / "column"))
    parser.add_argument("--output", default=str(DOCUMENT))
    args = parser.parse_args()
    try:
        if args.action == "sweeps":
            for name in args.only:
                folder = SWEEP_FOLDER / name
                if (folder / STAMP).is_file():
                    print(f"datasheet: {name} already run in {relative(folder)}", flush=True)
                    continue
                signoff_sim(folder, SWEEPS[name], args.jobs)
        else:
            build(args.potbuf, args.column, args.output)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
