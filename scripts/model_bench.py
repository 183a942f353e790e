#!/usr/bin/env python3
"""Real-number model bench"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit as fit  # noqa: E402
from gen_netlists import DATA_WIRE_FF, PHASE_WIRE_FF, WORDLINE_WIRE_FF  # noqa: E402

DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "rtl" / "potbuf_model.sv"
TESTBENCH = DECKS / "tb_read.sv"
SEQUENCER = ROOT / "build" / "netlist" / "sequencer_routed.spice"
DECODER = ROOT / "spice" / "decoder.spice"
INCLUDES = [SEQUENCER, DECODER]

NS = 1e-9
EDGE = 0.1 * NS
FF = 1e-15
ROWS = 16
BITS = 16
MISMATCH_CELLS = 32

# Fast mode at the corner's vdd, economy mode at its vdd_eco, each at its shortest clock high time.
# The margin bench's column deck strobes trip_wait after the word line, twice sense_wait, so that
# a sense stage that trips after the replica still gives a fit, and with it a negative margin.
MODES = {
    "fast": {"supply": "vdd", "speed": 1, "period": 10 * NS, "high": 4 * NS, "sense_wait": 2.5 * NS,
             "trip_wait": 5 * NS, "done_wait": 3 * NS, "window": 3 * NS, "strobe_width": 0.6 * NS,
             "first_access": 5 * NS, "max_step": 0.1 * NS},
    "eco": {"supply": "vdd_eco", "speed": 0, "period": 25 * NS, "high": 10 * NS, "sense_wait": 5 * NS,
            "trip_wait": 10 * NS, "done_wait": 6 * NS, "window": 8 * NS, "strobe_width": 1.0 * NS,
            "first_access": 6 * NS, "max_step": 0.2 * NS},
}


# Name of the running bench, in its progress lines
BENCH = "model"


class BenchError(Exception):
    pass


def say(text):
    # progress lines carry no '=', so that signoff reads none of them as a figure
    print(f"{BENCH}: {text}", flush=True)


# Environment of the sign-off command

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off command: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def check_cells(netlist_text, includes):
    needed = {"column", "bitcell", "precharge", "write_driver", "sense", "predecoder", "row_driver", "replica",
              "sg13g2_buf_1", "sg13g2_buf_8", "sg13g2_dfrbp_1", "sg13g2_nand3b_1"}
    sequencer_text = SEQUENCER.read_text()
    needed |= {name.lower() for name in re.findall(r"^X\S*\s.*\s(sg13g2_\w+)\s*$", sequencer_text, re.M | re.I)}
    defined = defined_subcircuits(netlist_text)
    for path in includes:
        defined |= defined_subcircuits(path.read_text())
    missing = sorted(needed - defined)
    if missing:
        raise BenchError("the netlist lacks " + ", ".join(missing) + "; list them in the bench's cell")


# Loads of the columns that a deck leaves out

# Each gate port with the rest of its cell biased as in a read, the bitline held high: cell, port, instance
# (port on {gate}, own nets suffixed {n}), initial states. A cell holding 0 loads RWL, one holding 1 the write ports,
# and the sense latch starts with the data of the high bitline, or its flip adds to the first edge.
GATE_PORTS = [
    ("bitcell", "RWL", "BL{n} 0 VDD {gate} VDD 0", "q=0 qb=1"),
    ("bitcell", "WWL", "BL{n} {gate} VDD 0 VDD 0", "q=1 qb=0"),
    ("bitcell", "WWLB", "BL{n} 0 {gate} 0 VDD 0", "q=1 qb=0"),
    ("precharge", "PRE_B", "BL{n} {gate} VDD", ""),
    ("sense", "SEN_B", "BL{n} 0 {gate} Q{n} VDD 0", "x=1 xb=0"),
    ("sense", "STROBE", "BL{n} {gate} 0 Q{n} VDD 0", "x=1 xb=0"),
    ("write_driver", "WE", "BL{n} 0 {gate} VDD 0", ""),
    ("write_driver", "D", "BL{n} {gate} 0 VDD 0", ""),
    ("replica", "RWL_EN", "{gate} 0 VDD DONE{n} VDD 0", ""),
    ("replica", "PRE_B", "0 {gate} VDD DONE{n} VDD 0", ""),
    ("replica", "SPEED_L", "0 0 {gate} DONE{n} VDD 0", ""),
    ("row_driver", "RWL_EN", "0 0 {gate} 0 0 RWL{n} WWL{n} WWLB{n} VDD 0", ""),
    ("predecoder", "EN", "0 0 {gate} Y0_{n} Y1_{n} Y2_{n} Y3_{n} VDD 0", ""),
]


def gate_load_deck(folder, header, netlist, supply):
    """Switching charge of every gate port in GATE_PORTS, each on its own instance and source."""
    lines = ["potbuf model block: gate loads", "* written by scripts/model_bench.py", "",
             f".include {header}", f".include {netlist}", "", f".param supply={{{supply}}}",
             "Vvdd VDD 0 {supply}", ""]
    controls = []
    conditions = []
    for index, (cell, port, nodes, states) in enumerate(GATE_PORTS):
        gate = f"G{index}"
        lines.append(f"* {cell} {port}")
        lines.append(f"Vg{index} {gate} 0 PWL(0 0 1n 0 1.1n {{supply}} 3n {{supply}} 3.1n 0)")
        lines.append(f"X{index} {nodes.format(n=index, gate=gate)} {cell}")
        if nodes.startswith("BL{n}"):
            lines.append(f"Vbl{index} BL{index} 0 {{supply}}")
        for state in states.split():
            node, level = state.split("=")
            conditions.append(f"v(x{index}.{node})={'{supply}' if level == '1' else '0'}")
        controls += [f"meas tran rise{index} integ i(Vg{index}) from=0.9n to=2.9n",
                     f"meas tran fall{index} integ i(Vg{index}) from=2.9n to=4.9n",
                     f'echo "port {cell} {port} $&rise{index} $&fall{index} $&supply_level" >> ports.txt']
    lines += ["", ".ic " + " ".join(conditions), ".csparam supply_level={supply}", "",
              ".control", "set num_threads=1", "tran 5p 5n", "rusage totcputime"] + controls + [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "gate_loads.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / "ports.txt").unlink(missing_ok=True)
    return deck


def column_wiring(netlist_text):
    """Extracted wiring (F) of one column on each port that the decks load with capacitors.

    Word lines take the mean of the 16 rows, since the decks load every row alike.
    """
    wiring = {}
    for line in ("RWL", "WWL", "WWLB"):
        rows = [fit.net_capacitance(netlist_text, "column", f"{line}{row}") for row in range(ROWS)]
        wiring[line] = sum(rows) / ROWS
    for port in ("PRE_B", "SEN_B", "WE", "STROBE", "D"):
        wiring[port] = fit.net_capacitance(netlist_text, "column", port)
    return wiring


def loads(port_loads, columns, wiring):
    """Capacitors (F) for the columns, replica inputs and wires that a deck leaves out."""
    def gate(cell, port):
        return port_loads[(cell, port)]

    return {
        "c_row_rwl": columns * (gate("bitcell", "RWL") + wiring["RWL"]) + WORDLINE_WIRE_FF * FF,
        "c_row_wwl": columns * (gate("bitcell", "WWL") + wiring["WWL"]) + WORDLINE_WIRE_FF * FF,
        "c_row_wwlb": columns * (gate("bitcell", "WWLB") + wiring["WWLB"]) + WORDLINE_WIRE_FF * FF,
        "c_pre": columns * (gate("precharge", "PRE_B") + wiring["PRE_B"]) + PHASE_WIRE_FF * FF,
        "c_sen": columns * (gate("sense", "SEN_B") + wiring["SEN_B"]) + PHASE_WIRE_FF * FF,
        "c_we": columns * (gate("write_driver", "WE") + wiring["WE"]) + PHASE_WIRE_FF * FF,
        "c_strobe": columns * (gate("sense", "STROBE") + wiring["STROBE"]) + PHASE_WIRE_FF * FF,
        "c_data": gate("write_driver", "D") + wiring["D"] + DATA_WIRE_FF * FF,
        "c_rwl_en": ROWS * gate("row_driver", "RWL_EN") + PHASE_WIRE_FF * FF,
        "c_rpre": 2 * gate("predecoder", "EN") + PHASE_WIRE_FF * FF,
        "c_replica_enable": gate("replica", "RWL_EN") + PHASE_WIRE_FF * FF,
        "c_replica_pre": gate("replica", "PRE_B") + PHASE_WIRE_FF * FF,
        "c_replica_speed": gate("replica", "SPEED_L"),
        "c_wire_phase": PHASE_WIRE_FF * FF,
    }


def row_load_lines(load):
    lines = []
    for row in range(ROWS):
        lines.append(f"Crwl{row} RWL{row} 0 {load['c_row_rwl']:.4g}")
        lines.append(f"Cwwl{row} WWL{row} 0 {load['c_row_wwl']:.4g}")
        lines.append(f"Cwwlb{row} WWLB{row} 0 {load['c_row_wwlb']:.4g}")
    return lines


# Deck plans: every time of a deck's stimulus, in s

def reset_plan(mode):
    """A short reset cycle, released well ahead of the first access."""
    return {"t_reset": 0.5 * NS, "t_reset_high": 1.0 * NS, "t_release": 2.0 * NS, "t_setup": 1.5 * NS,
            "t_high": mode["high"], "t_first": mode["first_access"]}


def sequencer_plan(mode):
    plan = reset_plan(mode)
    plan["t_write"] = plan.pop("t_first")
    plan["t_read"] = plan["t_write"] + mode["period"]
    plan["t_done"] = mode["done_wait"]
    plan["t_stop"] = plan["t_read"] + mode["done_wait"] + 2.5 * NS
    plan["t_max_step"] = mode["max_step"]
    return plan


def column_plan(mode, wait="sense_wait"):
    wait = mode[wait]
    width = mode["strobe_width"]
    plan = {"t_read_zero": 0.5 * NS, "t_pre_zero": 1.0 * NS, "t_rwl_zero": 1.3 * NS, "t_width": width}
    plan["t_strobe_zero"] = plan["t_rwl_zero"] + wait
    plan["t_end_zero"] = plan["t_strobe_zero"] + width
    plan["t_read_one"] = plan["t_end_zero"] + 1.0 * NS
    plan["t_pre_one"] = plan["t_read_one"] + 0.8 * NS
    plan["t_rwl_one"] = plan["t_pre_one"] + 0.3 * NS
    plan["t_strobe_one"] = plan["t_rwl_one"] + wait
    plan["t_end_one"] = plan["t_strobe_one"] + width
    plan["t_current"] = plan["t_end_one"] + 1.0 * NS
    plan["t_current_on"] = plan["t_current"] + 1.0 * NS
    # The extracted word line reaches 99 % of the supply 1.2 ns after its source edge at
    # slow, 0.95 V, so the current is taken from 1.5 ns after that edge.
    plan["t_current_off"] = plan["t_current"] + 3.0 * NS
    plan["t_window"] = mode["window"]
    plan["t_write_one"] = plan["t_current_off"] + 1.0 * NS
    plan["t_write_zero"] = plan["t_write_one"] + mode["window"] + 2.7 * NS
    plan["t_stop"] = plan["t_write_zero"] + mode["window"] + 2.7 * NS
    plan["t_max_step"] = 0.02 * NS
    return plan


def replica_plan(mode):
    return {"t_release": 0.5 * NS, "t_enable": 1.0 * NS, "t_disable": 1.0 * NS + 2 * mode["done_wait"],
            "t_stop": 1.5 * NS + 2 * mode["done_wait"], "t_max_step": 0.05 * NS}


def reference_plan(mode):
    plan = reset_plan(mode)
    plan["t_read_zero"] = plan.pop("t_first")
    plan["t_read_one"] = plan["t_read_zero"] + mode["period"]
    # run 3 ns past the clock's high time, beyond either access limit, so a slow read still shows its Q edge
    plan["t_stop"] = plan["t_read_one"] + mode["high"] + 3 * NS
    plan["t_max_step"] = mode["max_step"]
    return plan


# Decks and ngspice

def write_deck(template, folder, header, netlist, includes, mode, plan, load, extra=()):
    body = (DECKS / template).read_text().splitlines()
    title, rest = body[0], body[1:]
    lines = [title, f"* {template} as run by scripts/model_bench.py", "",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", f".param supply={{{mode['supply']}}}", f".param speed={mode['speed']}",
              f".param edge={EDGE:.4g}"]
    lines += [f".param {name}={value:.6g}" for name, value in sorted(plan.items())]
    lines += [f".param {name}={value:.6g}" for name, value in sorted(load.items())]
    lines += list(extra) + rest
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / template
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck, wave_file=None, stop=None):
    """Run one deck in its folder; a failed or stopped run raises."""
    folder = deck.parent.resolve()
    log = folder / (deck.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace") if log.is_file() else ""
    (folder / (deck.stem + ".out")).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    for pattern in (r"timestep too small", r"\berror\b", r"simulation\(s\) aborted", r"no such vector",
                    r"unknown subckt", r"could not find"):
        found = re.search(pattern, text + result.stdout, re.IGNORECASE)
        if found:
            raise BenchError(f"{deck}: ngspice said '{found.group(0)}'; see {log}")
    if wave_file is not None:
        waves = folder / wave_file
        if not waves.is_file():
            raise BenchError(f"{deck}: no {wave_file}; see {log}")
        last = float(waves.read_text().splitlines()[-1].split()[0])
        if stop is not None and last < stop * (1 - 1e-6):
            raise BenchError(f"{deck}: the transient stopped at {last:.4g} s of {stop:.4g} s")
    say(f"{deck.parent.name}/{deck.name} ran in {seconds:.1f} s of CPU")
    return seconds


def mismatch_header(header_text):
    """The supplied header with the low-voltage MOS section switched to its mismatch variant."""
    pattern = re.compile(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w\w)(_mismatch)?\s*$", re.MULTILINE | re.IGNORECASE)
    if not pattern.search(header_text):
        raise BenchError("the header has no cornerMOSlv.lib section to switch to mismatch")
    return pattern.sub(lambda match: match.group(1) + "_mismatch", header_text)


def cell_current_deck(folder, header, netlist, supplies):
    """Read currents of MISMATCH_CELLS cells a mode, each cell holding 0 with its bitline at the supply."""
    lines = ["potbuf model block: cell read current over mismatch",
             "* written by scripts/model_bench.py", "",
             f".include {header}", f".include {netlist}", ""]
    nodesets = []
    controls = []
    index = 0
    for mode, supply in supplies:
        lines.append(f"* {mode} mode")
        lines.append(f"Vvdd_{mode} VDD_{mode} 0 {{{supply}}}")
        for cell in range(MISMATCH_CELLS):
            lines.append(f"Vbl{index} VDD_{mode} BL{index} 0")
            lines.append(f"Xcell{index} BL{index} 0 VDD_{mode} VDD_{mode} VDD_{mode} 0 bitcell")
            nodesets.append(f".nodeset v(xcell{index}.q)=0 v(xcell{index}.qb)={{{supply}}}")
            controls += [f"let current = i(Vbl{index})", f"let qb = v(xcell{index}.qb)",
                         f"let supply = v(VDD_{mode})",
                         f'echo "cell {index} current $&current qb $&qb supply $&supply" >> cells.txt']
            index += 1
    lines += [""] + nodesets
    lines += ["", ".control", "set num_threads=1", "op", "rusage totcputime"] + controls + [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "cell_current.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / "cells.txt").unlink(missing_ok=True)
    return deck


def cell_current_sigmas(folder, supplies):
    cells = fit.read_cells(folder / "cells.txt", MISMATCH_CELLS * len(supplies))
    for index, (current, qb, supply) in enumerate(cells):
        if qb < 0.9 * supply:
            raise BenchError(f"mismatch cell {index} did not hold 0 at its operating point (QB {qb:.3f} V)")
    sigmas = {}
    for mode_index, (mode, _) in enumerate(supplies):
        chunk = cells[mode_index * MISMATCH_CELLS:(mode_index + 1) * MISMATCH_CELLS]
        sigmas[mode] = fit.relative_sigma([current for current, _, _ in chunk])
    return sigmas


def sequencer_loads(load):
    """Every column, the replica's inputs and the wires on the sequencer's and decoder's outputs."""
    lines = ["* loads of 16 columns and the replica: switched charge of their ports, extracted column wiring"]
    lines += row_load_lines(load)
    for net, key in (("PRE_B", "c_pre"), ("SEN_B", "c_sen"), ("WE", "c_we"), ("STROBE", "c_strobe"),
                     ("RWL_EN", "c_replica_enable"), ("RPRE_B", "c_replica_pre"),
                     ("SPEED_L", "c_replica_speed"), ("WWL_EN", "c_wire_phase"), ("CUT_EN", "c_wire_phase")):
        lines.append(f"Cload_{net.lower()} {net} 0 {load[key]:.4g}")
    lines += [f"Cload_d_l{bit} D_L{bit} 0 {load['c_data']:.4g}" for bit in range(BITS)]
    return lines


def reference_extra(load, supply_param):
    """Loads of the 15 columns left out and the wires, and the cell and latch states."""
    lines = ["* loads of the other 15 columns and the wires: switched charge of their ports, extracted column wiring"]
    lines += row_load_lines(load)
    for net, key in (("PRE_B", "c_pre"), ("SEN_B", "c_sen"), ("WE", "c_we"), ("STROBE", "c_strobe"),
                     ("RWL_EN", "c_wire_phase"), ("RPRE_B", "c_wire_phase"), ("WWL_EN", "c_wire_phase"),
                     ("CUT_EN", "c_wire_phase")):
        lines.append(f"Cload_{net.lower()} {net} 0 {load[key]:.4g}")
    lines.append(f"Cwire_d_l0 D_L0 0 {DATA_WIRE_FF * FF:.4g}")
    lines += [f"Cload_d_l{bit} D_L{bit} 0 {load['c_data']:.4g}" for bit in range(1, BITS)]
    conditions = ["v(xcol.xcell15_q)=0", f"v(xcol.xcell15_qb)={{{supply_param}}}"]
    for row in range(ROWS - 1):
        conditions += [f"v(xcol.xcell{row}_q)={{{supply_param}}}", f"v(xcol.xcell{row}_qb)=0"]
    conditions += [f"v(xcol.xsense_x)={{{supply_param}}}", "v(xcol.xsense_xb)=0"]
    lines.append("* cells: word 15 holds 0, every other word 1; the latch starts with Q high")
    lines.append(".ic " + conditions[0])
    lines += [f"+ {entry}" for entry in conditions[1:]]
    return lines


# Model in Icarus

def run_model(folder, parameters, corner, late_reads=False):
    folder.mkdir(parents=True, exist_ok=True)
    fit.write_parameter_file(parameters, folder / "model_params.svh", corner)
    binary = folder / "tb_read.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-s", "tb_read", "-o", str(binary),
                       str(MODEL), str(TESTBENCH)]
    result = subprocess.run(compile_command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "vvp.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"the model run failed: {result.stdout.strip()[-400:]}")
    return parse_model_log(result.stdout, late_reads)


def parse_model_log(text, late_reads=False):
    """Lines 'result MODE NAME VALUE' of the model testbench, with no error line.

    With late_reads, a mode whose nominal strobe margin is negative may read its 0 as the
    precharged 1, since that is the read that the margin foretells.
    """
    results = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "error":
            raise BenchError("model testbench: " + line)
        if fields[0] == "result":
            if len(fields) != 4 or fields[1] not in MODES:
                raise BenchError(f"model testbench: cannot parse {line!r}")
            try:
                value = float(fields[3])
            except ValueError:
                raise BenchError(f"model testbench: cannot parse {line!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"model testbench: {fields[1]} mode {fields[2]} is {fields[3]}")
            results.setdefault(fields[1], {})[fields[2]] = value
    for mode in MODES:
        for name in ("access_ns", "bitline_ns", "margin_ns", "slow_margin_ns", "read_errors"):
            if name not in results.get(mode, {}):
                raise BenchError(f"model testbench: no {name} for {mode} mode")
        late = late_reads and results[mode]["margin_ns"] < 0
        if results[mode]["read_errors"] != 0 and not late:
            raise BenchError(f"model testbench: {mode} mode read wrong data")
    return results


# Figures

def figures(results, references):
    """Bench figures from the model's results (ns) and the reference's times (s), worst of both modes."""
    access_errors = []
    bitline_errors = []
    for name in MODES:
        reference_access = references[name]["access"] / NS
        reference_bitline = references[name]["bitline"] / NS
        if not (reference_access > 0 and reference_bitline > 0):
            raise BenchError(f"{name} mode: the reference gave no positive time")
        access_errors.append(abs(results[name]["access_ns"] - reference_access) / reference_access * 100)
        bitline_errors.append(abs(results[name]["bitline_ns"] - reference_bitline) / reference_bitline * 100)
    return {
        "access_fast_ns": results["fast"]["access_ns"],
        "access_eco_ns": results["eco"]["access_ns"],
        "reference_fast_ns": references["fast"]["access"] / NS,
        "reference_eco_ns": references["eco"]["access"] / NS,
        "access_error_pct": max(access_errors),
        "bitline_error_pct": max(bitline_errors),
    }


def strobe_margin(results):
    """STROBE after the sense trip of a cell 3 sigma slow in read current, worse of both modes (ns)."""
    return min(results[name]["slow_margin_ns"] for name in MODES)


# Block decks and the fit

def prepare(env, name):
    """An empty folder for the bench, the netlist's text and the column's extracted wiring."""
    top = env["folder"] / name
    if top.exists():
        shutil.rmtree(top)
    netlist_text = env["netlist"].read_text()
    check_cells(netlist_text, INCLUDES)
    wiring = column_wiring(netlist_text)
    say(f"corner {env['corner']}, extracted column wiring: " +
        ", ".join(f"{port} {value / FF:.2f} fF" for port, value in wiring.items()))
    return top, netlist_text, wiring


def fit_model(env, top, netlist_text, wiring, wait="sense_wait"):
    """Model parameters from the block decks of both modes, the loads of 15 columns, and the CPU (s)."""
    cpu = 0.0

    # gate loads of the ports that the decks leave out, against the oxide estimate
    load_all, load_others = {}, {}
    for name, mode in MODES.items():
        folder = top / name
        deck = gate_load_deck(folder, env["header"], env["netlist"], mode["supply"])
        cpu += run_ngspice(deck)
        port_loads = fit.read_ports(folder / "ports.txt", [(cell, port) for cell, port, _, _ in GATE_PORTS])
        for (cell, port), value in port_loads.items():
            estimate = fit.gate_load(netlist_text, cell, port)
            say(f"{name} mode load of {cell} {port}: {value / FF:.2f} fF switched, {estimate / FF:.2f} fF of oxide")
        load_all[name] = loads(port_loads, BITS, wiring)
        load_others[name] = loads(port_loads, BITS - 1, wiring)

    # cell read current over mismatch
    header_text = env["header"].read_text()
    mismatch = top / "mismatch"
    mismatch.mkdir(parents=True)
    (mismatch / "header.spice").write_text(mismatch_header(header_text))
    supplies = [(mode, MODES[mode]["supply"]) for mode in MODES]
    deck = cell_current_deck(mismatch, mismatch / "header.spice", env["netlist"], supplies)
    cpu += run_ngspice(deck)
    sigmas = cell_current_sigmas(mismatch, supplies)

    # block decks and their fits
    fits = {"corner": env["corner"]}
    for name, mode in MODES.items():
        folder = top / name
        blocks = {}

        plan = sequencer_plan(mode)
        deck = write_deck("sequencer.sp", folder, env["header"], env["netlist"], INCLUDES, mode, plan, {},
                          sequencer_loads(load_all[name]))
        cpu += run_ngspice(deck, "sequencer.dat", plan["t_stop"])
        waves = fit.read_waves(folder / "sequencer.dat", ["vdd", "clk", "rwl_en", "rwl15", "done", "strobe",
                                                          "wwl15", "wwlb15", "pre_b", "we"])
        blocks["sequencer"] = fit.fit_sequencer(waves, plan)

        plan = column_plan(mode, wait)
        deck = write_deck("column.sp", folder, env["header"], env["netlist"], [], mode, plan,
                          load_others[name])
        cpu += run_ngspice(deck, "column.dat", plan["t_stop"])
        waves = fit.read_waves(folder / "column.dat", ["vdd", "rwl15", "rwl0", "bl", "sb", "strobe", "q", "i_vss",
                                                       "wwl_one", "wwl_zero", "qb_one", "qb_zero"])
        blocks["column"] = fit.fit_column(waves, plan)
        blocks["cell_write"] = fit.fit_cell_write(waves, plan)

        plan = replica_plan(mode)
        replica_load = {"c_rwl_en": load_all[name]["c_rwl_en"], "c_rpre": load_all[name]["c_rpre"]}
        deck = write_deck("replica.sp", folder, env["header"], env["netlist"], [], mode, plan, replica_load)
        cpu += run_ngspice(deck, "replica.dat", plan["t_stop"])
        waves = fit.read_waves(folder / "replica.dat", ["vdd", "rwl_en", "done"])
        blocks["replica"] = fit.fit_replica(waves, plan)
        blocks["mismatch"] = {"i_cell_sigma": sigmas[name]}
        fits[name] = blocks
    (top / "fits.json").write_text(json.dumps(fits, indent=2))
    parameters = fit.model_parameters(fits)
    for name in MODES:
        column = fits[name]["column"]
        say(f"{name} mode fit: C_bl {column['c_bl'] / FF:.2f} fF, I_cell {column['i_cell'] * 1e6:.2f} uA "
            f"(sigma {100 * sigmas[name]:.1f} %), V_trip {column['v_trip']:.3f} V, "
            f"replica {fits[name]['replica']['t_replica'] / NS:.3f} ns")
    return parameters, load_others, cpu


# Benches

def model_bench(env):
    """The model against the transistor read path of one column, in access and bitline time."""
    top, netlist_text, wiring = prepare(env, "model")
    parameters, load_others, block_cpu = fit_model(env, top, netlist_text, wiring)

    # model
    results = run_model(top / "icarus", parameters, env["corner"])

    # transistor reference
    reference_cpu = 0.0
    references = {}
    for name, mode in MODES.items():
        folder = top / name
        plan = reference_plan(mode)
        deck = write_deck("reference.sp", folder, env["header"], env["netlist"], INCLUDES, mode, plan, {},
                          reference_extra(load_others[name], mode["supply"]))
        reference_cpu += run_ngspice(deck, "reference.dat", plan["t_stop"])
        waves = fit.read_waves(folder / "reference.dat", ["vdd", "clk", "rwl15", "sb", "q"])
        references[name] = fit.fit_reference(waves, plan)

    # figures
    for name in MODES:
        say(f"{name} mode: model access {results[name]['access_ns']:.3f} ns against "
            f"{references[name]['access'] / NS:.3f} ns, bitline {results[name]['bitline_ns']:.3f} ns against "
            f"{references[name]['bitline'] / NS:.3f} ns")
    say(f"CPU {block_cpu:.1f} s in block decks, {reference_cpu:.1f} s in the reference")
    values = figures(results, references)
    (top / "figures.json").write_text(json.dumps({"model": results, "reference": references, "figures": values},
                                                 indent=2))
    return values


def margin_bench(env):
    """The model's strobe margin for a cell 3 sigma slow in read current, from the block decks alone."""
    top, netlist_text, wiring = prepare(env, "model_margin")
    parameters, _, block_cpu = fit_model(env, top, netlist_text, wiring, "trip_wait")

    # model
    results = run_model(top / "icarus", parameters, env["corner"], late_reads=True)

    # figure
    for name in MODES:
        say(f"{name} mode: strobe margin {results[name]['margin_ns']:.3f} ns nominal, "
            f"{results[name]['slow_margin_ns']:.3f} ns for a cell 3 sigma slow")
    say(f"CPU {block_cpu:.1f} s in block decks")
    values = {"strobe_margin_ns": strobe_margin(results)}
    (top / "figures.json").write_text(json.dumps({"model": results, "figures": values}, indent=2))
    return values


BENCHES = {"model": model_bench, "model_margin": margin_bench}


def main(arguments):
    global BENCH
    if len(arguments) > 1 or (arguments and arguments[0] != "--margin"):
        raise BenchError("usage: model_bench.py [--margin]")
    BENCH = "model_margin" if arguments else "model"
    values = BENCHES[BENCH](environment())
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, fit.FitError) as error:
        print(f"{BENCH}: failed: {error}", flush=True)
        sys.exit(1)
