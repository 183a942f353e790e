#!/usr/bin/env python3
"""March C- bench"""

import json
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench as bench  # noqa: E402
import model_fit as fit  # noqa: E402
import seq_reset  # noqa: E402
from gen_netlists import PHASE_WIRE_FF  # noqa: E402

DECKS = ROOT / "benches" / "model"
TESTBENCH = DECKS / "tb_march.sv"
ARRAY = ROOT / "rtl" / "potbuf_array.sv"
RTL = ROOT / "rtl" / "sequencer.sv"
SYNTH = ROOT / "scripts" / "synth_sequencer.tcl"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}
TOOLS = ["ngspice", "yosys", "sta", "iverilog", "vvp"]

NS = 1e-9
FF = 1e-15
PF = 1e-12
ROWS = 16
BITS = 16
MODES = bench.MODES

# Reads that each case makes in one mode
CASES = {"march": 80, "walking": 256, "write_read": 32}
TIMING = ["access_ns", "clk_rwl_en_ns", "strobe_width_ns", "wwl_window_ns"]
MARGINS = ["precharge_margin_ns", "replica_restore_margin_ns", "strobe_margin_ns", "strobe_width_margin_ns",
           "write_margin_ns"]

# A margin the array never measured keeps the array's starting value
UNSEEN = 1e29

IOPATH = re.compile(r"^(\s*\(IOPATH \S+ \S+ )\(([-0-9.]*)\) \(([-0-9.]*)\)(\)\s*)$")
ONE_TRIPLE = re.compile(r"^(\s*)\(IOPATH (\S+) (\S+) (\([-0-9.:]*\))\)\s*$")
LOOP_EDGE = re.compile(r"^(\w+) (\w+) (\w+) loop\s*$", re.M)
DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
PROBLEM = re.compile(r"SDF (ERROR|WARNING)|^ERROR|Error:", re.M)

ARRAY_PARAMETERS = [
    # name in the array model, key in the fit, scale to the model's unit
    ("VDD", "vdd", 1.0),
    ("T_DECODE_NS", "t_decode", 1e9),
    ("C_BL_FF", "c_bl", 1e15),
    ("I_CELL_UA", "i_cell", 1e6),
    ("V_PRE", "v_pre", 1.0),
    ("V_TRIP", "v_trip", 1.0),
    ("T_RESTORE_NS", "t_restore", 1e9),
    ("T_REPLICA_NS", "t_replica", 1e9),
    ("T_REPLICA_RESTORE_NS", "t_replica_restore", 1e9),
    ("T_DONE_RELEASE_NS", "t_done_release", 1e9),
    ("T_STROBE_Q_FALL_NS", "t_strobe_q_fall", 1e9),
    ("T_STROBE_Q_RISE_NS", "t_strobe_q_rise", 1e9),
    ("T_WRITE_NS", "t_write", 1e9),
]


class BenchError(Exception):
    pass


def say(text):
    # progress lines carry no '=', so that signoff reads none of them as a figure
    print(f"march: {text}", flush=True)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Block decks and their fits

def precharge_plan(mode):
    """Bitline driven to 0 and the replica discharged, then both precharged for the DONE wait."""
    plan = {"t_drive": 0.5 * NS, "t_enable": 1.0 * NS, "t_release": 2.5 * NS}
    plan["t_disable"] = plan["t_enable"] + 2 * mode["done_wait"]
    plan["t_restore"] = plan["t_disable"] + 1.0 * NS
    plan["t_restore_end"] = plan["t_restore"] + mode["done_wait"]
    plan["t_stop"] = plan["t_restore_end"] + 0.5 * NS
    plan["t_max_step"] = 0.02 * NS
    return plan


def fit_precharge(waves, plan):
    """Restore times (s) of the bitline and the replica from 0 V, and the replica precharge to DONE falling.

    A restore runs from the precharge enable at half supply to 90 % of the level that the
    precharge holds at the end of its pulse.
    """
    time = waves["time"]
    supply = fit.supply_of(waves)
    half = supply / 2

    precharge = fit.crossing(time, waves["pre_b"], half, "fall", after=plan["t_restore"])
    if fit.level_at(time, waves["bl"], precharge) > 0.1 * supply:
        raise fit.FitError("the bitline was not at 0 V when its precharge began")
    held = fit.level_at(time, waves["bl"], plan["t_restore_end"])
    restored = fit.crossing(time, waves["bl"], 0.9 * held, "rise", after=precharge)

    replica = fit.crossing(time, waves["rpre_b"], half, "fall", after=plan["t_restore"])
    if fit.level_at(time, waves["done"], replica) < 0.9 * supply:
        raise fit.FitError("DONE was not high when the replica precharge began")
    if fit.level_at(time, waves["rbl"], replica) > 0.1 * supply:
        raise fit.FitError("the replica bitline was not at 0 V when its precharge began")
    released = fit.crossing(time, waves["done"], half, "fall", after=replica)
    replica_held = fit.level_at(time, waves["rbl"], plan["t_restore_end"])
    replica_restored = fit.crossing(time, waves["rbl"], 0.9 * replica_held, "rise", after=replica)
    return {"t_restore": restored - precharge, "t_replica_restore": replica_restored - replica,
            "t_done_release": released - replica}


def fit_sequencer_paths(waves, plan):
    """CLK to RWL_EN, RWL_EN to the selected RWL, the STROBE width and the write window, in s.

    STROBE is timed from its own rise, not from DONE, so that a sequencer that strobes
    without DONE still gives its decoder and write timing.
    """
    time = waves["time"]
    half = fit.supply_of(waves) / 2
    clock_write = fit.crossing(time, waves["clk"], half, "rise", after=plan["t_write"] - 0.5 * NS)
    clock_read = fit.crossing(time, waves["clk"], half, "rise", after=plan["t_read"] - 0.5 * NS)
    word_on = fit.crossing(time, waves["wwl15"], half, "rise", after=clock_write)
    word_off = fit.crossing(time, waves["wwl15"], half, "fall", after=word_on)
    if not word_off < clock_read:
        raise fit.FitError("the write window did not close before the read clock")
    enable = fit.crossing(time, waves["rwl_en"], half, "rise", after=clock_read)
    word_line = fit.crossing(time, waves["rwl15"], half, "rise", after=clock_read)
    strobe = fit.crossing(time, waves["strobe"], half, "rise", after=clock_read)
    strobe_end = fit.crossing(time, waves["strobe"], half, "fall", after=strobe)
    if not word_line > enable:
        raise fit.FitError("the read word line rose before RWL_EN")
    return {"t_clk_rwl_en": enable - clock_read, "t_decode": word_line - enable,
            "t_strobe_width": strobe_end - strobe, "t_wwl_window": word_off - word_on}


def economy_scale(paths):
    """Factor from the kit's typical Liberty (1.2 V) to the economy supply, from the transistor sequencer.

    It is the mean ratio of economy to fast mode over two paths that are the same gates in both
    modes: CLK to RWL_EN and the STROBE width.
    """
    ratios = []
    for key in ("t_clk_rwl_en", "t_strobe_width"):
        fast, eco = paths["fast"][key], paths["eco"][key]
        if not (fast > 0 and eco > 0):
            raise BenchError(f"the sequencer deck gave no positive {key}")
        ratios.append(eco / fast)
    scale = sum(ratios) / len(ratios)
    if not 0.8 < scale < 4.0:
        raise BenchError(f"economy delay scale {scale:.3f} is not a supply's effect")
    return scale


# Parameters

def array_parameters(fits):
    """Parameters of both modes in the array model's units, from the fits of each mode's blocks."""
    return fit.mode_parameters(fits, ARRAY_PARAMETERS, BenchError)


def write_parameter_file(parameters, path, corner):
    fit.write_define_file(parameters, path, f"potbuf array parameters, {corner} corner",
                          "scripts/march_bench.py from the block decks of one march bench run",
                          "POTBUF_ARRAY_PARAMETERS")


# Cell delays

def output_loads(port_loads, wiring, netlist_text):
    """Capacitance (F) on each sequencer output that a named kit cell drives: columns, decoder, replica, wires."""
    load = bench.loads(port_loads, BITS, wiring)
    row_enable = port_loads[("row_driver", "RWL_EN")]
    cut_ratio = (fit.gate_load(netlist_text, "row_driver", "CUT_EN") /
                 fit.gate_load(netlist_text, "row_driver", "RWL_EN"))
    return {
        "PRE_B": load["c_pre"],
        "SEN_B": load["c_sen"],
        "WE": load["c_we"],
        "STROBE": load["c_strobe"],
        "RWL_EN": load["c_rwl_en"] + port_loads[("replica", "RWL_EN")],
        "RPRE_B": load["c_rpre"] + port_loads[("replica", "PRE_B")],
        "WWL_EN": load["c_rwl_en"],
        "CUT_EN": ROWS * row_enable * cut_ratio + PHASE_WIRE_FF * FF,
    }


def sta_script(liberty, netlist, loads, commands):
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", "link_design sequencer"]
    lines += [f"set_load -pin_load {value / PF:.6f} [get_ports {port}]" for port, value in sorted(loads.items())]
    lines += ["set sta_preset_clear_arcs_enabled 1"] + list(commands) + ["exit"]
    return "\n".join(lines) + "\n"


def loop_arcs(report, instances):
    """Arcs of the named cells that STA cut to break a timing loop, from report_disabled_edges."""
    return [(instance, source, sink) for instance, source, sink in LOOP_EDGE.findall(report) if instance in instances]


def dcalc_delays(report):
    """Rise and fall delay (ns) of one arc's output from report_dcalc, the larger over its input edges."""
    delays = {}
    edge = None
    for line in report.splitlines():
        arc = DCALC_ARC.match(line)
        if arc:
            edge = "rise" if arc.group(4) == "^" else "fall"
            continue
        match = re.match(r"^Delay = ([-0-9.eE]+)\s*$", line)
        if match and edge:
            delays[edge] = max(delays.get(edge, 0.0), float(match.group(1)))
            edge = None
    if sorted(delays) != ["fall", "rise"] or not all(value > 0 for value in delays.values()):
        raise BenchError(f"report_dcalc gave no rise and fall delay: {delays}")
    return delays


def completed_sdf(raw, filled):
    """STA's SDF with each loop-cut arc given its delay, and arcs of one triple written for both edges.

    STA writes a zero for an arc that it cuts to break a loop, and the sequencer's self-timed
    pulses run through such loops (STROBE and its own caught copy, the write arm and its clear).
    """
    lines = []
    instance = None
    done = set()
    for line in raw.splitlines():
        cell = re.search(r"\(INSTANCE ([\w.]*)\)", line)
        if cell:
            instance = cell.group(1)
        arc = ONE_TRIPLE.match(line)
        if arc:
            indent, source, sink, triple = arc.groups()
            if (instance, source, sink) in filled:
                delays = filled[(instance, source, sink)]
                triple = f"({delays['rise']:.4f}) ({delays['fall']:.4f})"
                done.add((instance, source, sink))
            else:
                triple = f"{triple} {triple}"
            line = f"{indent}(IOPATH {source} {sink} {triple})"
        lines.append(line)
    missing = sorted(set(filled) - done)
    if missing:
        raise BenchError("no SDF arc to fill for " + ", ".join(" ".join(arc) for arc in missing))
    return "\n".join(lines) + "\n"


def scaled_sdf(text, factor):
    """Every IOPATH delay of an SDF from seq_reset.timing_sdf, times factor."""
    count = 0
    lines = []
    for line in text.splitlines():
        match = IOPATH.match(line)
        if match:
            head, rise, fall, tail = match.groups()
            values = [f"({float(value) * factor:.4f})" if value else "()" for value in (rise, fall)]
            line = f"{head}{values[0]} {values[1]}{tail}"
            count += 1
        elif "IOPATH" in line:
            raise BenchError(f"cannot scale the SDF line {line.strip()!r}")
        lines.append(line)
    if count == 0:
        raise BenchError("the SDF holds no IOPATH delay to scale")
    return "\n".join(lines) + "\n"


def cell_delays(folder, corner, loads, rtl=RTL):
    """SDF of the named cells of a fresh synthesis of the RTL, from the kit's Liberty of the corner."""
    if corner not in LIBERTY:
        raise BenchError(f"the march bench runs at {', '.join(LIBERTY)} only, where the kit's Liberty "
                         f"matches the corner; asked for {corner}")
    instances = {name: cell for cell, name in seq_reset.INSTANCE.findall(rtl.read_text())}
    if not instances:
        raise BenchError(f"no kit cells instantiated in {rtl}")

    # Synthesise a copy of the RTL with the project's script
    synth_root = folder / "synth"
    (synth_root / "rtl").mkdir(parents=True)
    shutil.copy(rtl, synth_root / "rtl" / "sequencer.sv")
    seq_reset.run(["yosys", "-q", "-c", SYNTH], folder / "yosys.log", synth_root)
    netlist = synth_root / "build" / "synth" / "sequencer.v"
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no {netlist}")

    # Time it with the loads of the array on its outputs
    liberty = KIT_CELLS / "lib" / LIBERTY[corner]
    raw = folder / "sequencer_sta.sdf"
    script = folder / "sdf.tcl"
    script.write_text(sta_script(liberty, netlist, loads,
                                 [f"write_sdf -divider . -digits 4 {raw}", "puts \"disabled edges\"",
                                  "report_disabled_edges"]))
    seq_reset.run(["sta", "-no_init", "-no_splash", "-exit", script], folder / "sdf.log", folder)
    report = (folder / "sdf.log").read_text(errors="replace")
    if not raw.is_file() or "disabled edges" not in report:
        raise BenchError(f"STA wrote no {raw} or no disabled edges (log {folder / 'sdf.log'})")

    # Delay the arcs that STA cut to break loops, each on its own report
    filled = {}
    arcs = loop_arcs(report, instances)
    if arcs:
        script = folder / "loops.tcl"
        commands = []
        for instance, source, sink in arcs:
            commands += [f"puts \"arc {instance} {source} {sink}\"",
                         f"report_dcalc -from {instance}/{source} -to {instance}/{sink} -digits 4"]
        script.write_text(sta_script(liberty, netlist, loads, commands))
        seq_reset.run(["sta", "-no_init", "-no_splash", "-exit", script], folder / "loops.log", folder)
        parts = re.split(r"^arc (\w+) (\w+) (\w+)$", (folder / "loops.log").read_text(errors="replace"), flags=re.M)
        for index in range(1, len(parts) - 3, 4):
            filled[tuple(parts[index:index + 3])] = dcalc_delays(parts[index + 3])
        if sorted(filled) != sorted(arcs):
            raise BenchError(f"report_dcalc did not time every loop arc (log {folder / 'loops.log'})")
        say("loop arcs timed by report_dcalc: " + ", ".join(
            f"{instance} {source} to {sink} {delays['rise']:.3f}/{delays['fall']:.3f} ns"
            for (instance, source, sink), delays in sorted(filled.items())))
    return seq_reset.timing_sdf(completed_sdf(raw.read_text(), filled), instances)


# Icarus

def compile_testbench(folder, rtl=RTL):
    image = folder / "tb_march.vvp"
    command = ["iverilog", "-g2012", "-gspecify", "-I", folder, "-s", "tb_march", "-o", image,
               TESTBENCH, rtl, ARRAY, "-l", KIT_CELLS / "verilog" / "sg13g2_stdcell.v",
               "-l", KIT_CELLS / "verilog" / "sg13g2_udp.v"]
    seq_reset.run(command, folder / "iverilog.log", folder)
    return image


def run_testbench(folder, image, mode, sdf):
    log = folder / f"tb_march_{mode}.log"
    try:
        seq_reset.run(["vvp", "-n", image, f"+mode={mode}", f"+sdf={sdf}"], log, folder)
    finally:
        text = log.read_text(errors="replace") if log.is_file() else ""
        for line in text.splitlines():
            if not line.startswith("result "):
                say(f"{mode} mode: {line}")
    return parse_march_log(text, mode)


def parse_march_log(text, mode):
    """Lines 'result MODE NAME VALUE' of the march testbench, complete, with no error line."""
    problems = [line for line in text.splitlines() if PROBLEM.search(line) or line.startswith("error")]
    if problems:
        raise BenchError(f"{mode} mode: " + "; ".join(problems[:5]))
    if not re.search(r"^delays annotated from", text, re.M):
        raise BenchError(f"{mode} mode: no delays were annotated")
    if not re.search(r"^tb_march finished$", text, re.M):
        raise BenchError(f"{mode} mode: the testbench did not finish")
    results = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) != 4 or fields[1] != mode:
            raise BenchError(f"{mode} mode: cannot parse {line!r}")
        if fields[2] in results:
            raise BenchError(f"{mode} mode: {fields[2]} given twice")
        try:
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"{mode} mode: cannot parse {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{mode} mode: {fields[2]} is {value}")
        results[fields[2]] = value
    names = [f"{case}_{kind}" for case in CASES for kind in ("failures", "reads")] + TIMING + MARGINS
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"{mode} mode: no " + ", ".join(missing))
    for case, reads in CASES.items():
        for kind in ("failures", "reads"):
            value = results[f"{case}_{kind}"]
            if value < 0 or value != int(value):
                raise BenchError(f"{mode} mode: {case}_{kind} is {value}")
        if results[f"{case}_reads"] != reads:
            raise BenchError(f"{mode} mode: {case} made {results[f'{case}_reads']:.0f} reads, not {reads}")
    return results


# Figures

def figures(results, paths):
    """Bench figures from both modes' results (ns), and the sequencer timing against its transistor deck (s)."""
    values = {}
    for case, name in (("march", "failures"), ("walking", "walking_failures"),
                       ("write_read", "write_read_failures")):
        values[name] = sum(int(results[mode][f"{case}_failures"]) for mode in MODES)
    for mode in MODES:
        values[f"access_{mode}_ns"] = results[mode]["access_ns"]
    for name in MARGINS:
        seen = [results[mode][name] for mode in MODES if results[mode][name] < UNSEEN]
        if seen:
            values[name] = min(seen)
    errors = []
    for mode in MODES:
        for name, key in (("clk_rwl_en_ns", "t_clk_rwl_en"), ("strobe_width_ns", "t_strobe_width"),
                          ("wwl_window_ns", "t_wwl_window")):
            reference = paths[mode][key] / NS
            if results[mode][name] > 0 and reference > 0:
                errors.append(abs(results[mode][name] - reference) / reference * 100)
    if errors:
        values["sequencer_error_pct"] = max(errors)
    return values


# Bench

def main():
    # Report the model bench's block runs under this bench's name
    bench.say = say
    env = bench.environment()
    corner = env["corner"]
    if corner not in LIBERTY:
        raise BenchError(f"the march bench runs at {', '.join(LIBERTY)} only, where the kit's Liberty "
                         f"matches the corner; asked for {corner}")
    os.environ.setdefault("PDK_ROOT", str(KIT_CELLS.parents[2]))
    top = env["folder"] / "march"
    if top.exists():
        shutil.rmtree(top)
    top.mkdir(parents=True)
    for tool in TOOLS:
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on the PATH")
    for path in (TESTBENCH, ARRAY, RTL, SYNTH, KIT_CELLS / "verilog" / "sg13g2_stdcell.v"):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    netlist_text = env["netlist"].read_text()
    includes = [bench.SEQUENCER, bench.DECODER]
    bench.check_cells(netlist_text, includes)
    wiring = bench.column_wiring(netlist_text)
    cpu = {"blocks": 0.0, "logic": 0.0}

    # Measure the gate loads that the decks leave out
    load_all, load_others, port_loads = {}, {}, {}
    for name, mode in MODES.items():
        folder = top / name
        deck = bench.gate_load_deck(folder, env["header"], env["netlist"], mode["supply"])
        cpu["blocks"] += bench.run_ngspice(deck)
        ports = [(cell, port) for cell, port, _, _ in bench.GATE_PORTS]
        port_loads[name] = fit.read_ports(folder / "ports.txt", ports)
        load_all[name] = bench.loads(port_loads[name], BITS, wiring)
        load_others[name] = bench.loads(port_loads[name], BITS - 1, wiring)

    # Run the block decks and fit them
    fits = {"corner": corner}
    paths = {}
    for name, mode in MODES.items():
        folder = top / name
        blocks = {}

        plan = bench.sequencer_plan(mode)
        deck = bench.write_deck("sequencer.sp", folder, env["header"], env["netlist"], includes, mode, plan, {},
                                bench.sequencer_loads(load_all[name]))
        cpu["blocks"] += bench.run_ngspice(deck, "sequencer.dat", plan["t_stop"])
        waves = fit.read_waves(folder / "sequencer.dat", ["vdd", "clk", "rwl_en", "rwl15", "strobe", "wwl15"])
        paths[name] = fit_sequencer_paths(waves, plan)
        blocks["decoder"] = {"t_decode": paths[name]["t_decode"]}

        plan = bench.column_plan(mode)
        deck = bench.write_deck("column.sp", folder, env["header"], env["netlist"], [], mode, plan,
                                load_others[name])
        cpu["blocks"] += bench.run_ngspice(deck, "column.dat", plan["t_stop"])
        waves = fit.read_waves(folder / "column.dat", ["vdd", "rwl15", "rwl0", "bl", "sb", "strobe", "q", "i_vss",
                                                       "wwl_one", "wwl_zero", "qb_one", "qb_zero"])
        blocks["column"] = fit.fit_column(waves, plan)
        blocks["cell_write"] = fit.fit_cell_write(waves, plan)

        plan = bench.replica_plan(mode)
        replica_load = {"c_rwl_en": load_all[name]["c_rwl_en"], "c_rpre": load_all[name]["c_rpre"]}
        deck = bench.write_deck("replica.sp", folder, env["header"], env["netlist"], [], mode, plan, replica_load)
        cpu["blocks"] += bench.run_ngspice(deck, "replica.dat", plan["t_stop"])
        waves = fit.read_waves(folder / "replica.dat", ["vdd", "rwl_en", "done"])
        blocks["replica"] = fit.fit_replica(waves, plan)

        plan = precharge_plan(mode)
        deck = bench.write_deck("precharge.sp", folder, env["header"], env["netlist"], [], mode, plan,
                                load_others[name])
        cpu["blocks"] += bench.run_ngspice(deck, "precharge.dat", plan["t_stop"])
        waves = fit.read_waves(folder / "precharge.dat", ["vdd", "pre_b", "bl", "rpre_b", "rbl", "done"])
        blocks["precharge"] = fit_precharge(waves, plan)
        fits[name] = blocks

        column, precharge = blocks["column"], blocks["precharge"]
        say(f"{name} mode fit: C_bl {column['c_bl'] / FF:.2f} fF, I_cell {column['i_cell'] * 1e6:.2f} uA, "
            f"V_trip {column['v_trip']:.3f} V, decoder {paths[name]['t_decode'] / NS:.3f} ns, "
            f"replica {blocks['replica']['t_replica'] / NS:.3f} ns, bitline restore "
            f"{precharge['t_restore'] / NS:.3f} ns, replica restore {precharge['t_replica_restore'] / NS:.3f} ns, "
            f"cell write {blocks['cell_write']['t_write'] / NS:.3f} ns")
    (top / "fits.json").write_text(json.dumps({"fits": fits, "paths": paths}, indent=2))
    icarus = top / "icarus"
    icarus.mkdir()
    write_parameter_file(array_parameters(fits), icarus / "march_params.svh", corner)

    # Time the sequencer's cells, fast mode from the kit's Liberty and economy mode scaled to its supply
    before = child_seconds()
    loads = output_loads(port_loads["fast"], wiring, netlist_text)
    say("output loads for the cell delays: " + ", ".join(f"{port} {value / FF:.1f} fF"
                                                        for port, value in sorted(loads.items())))
    sdf_text = cell_delays(icarus, corner, loads)
    scale = economy_scale(paths)
    say(f"economy-mode cell delays are the {LIBERTY[corner]} delays times {scale:.3f}, the transistor "
        f"sequencer's ratio at {MODES['eco']['supply']} against {MODES['fast']['supply']}")
    sdf = {"fast": icarus / "sequencer_fast.sdf", "eco": icarus / "sequencer_eco.sdf"}
    sdf["fast"].write_text(sdf_text)
    sdf["eco"].write_text(scaled_sdf(sdf_text, scale))

    # Run the sequencer RTL around the array model
    image = compile_testbench(icarus)
    results = {}
    for name in MODES:
        say(f"running {name} mode")
        results[name] = run_testbench(icarus, image, name, sdf[name])
    cpu["logic"] += child_seconds() - before

    # Report the figures
    for name in MODES:
        result = results[name]
        say(f"{name} mode: " + ", ".join(f"{case} {result[case + '_failures']:.0f} failures in "
                                         f"{result[case + '_reads']:.0f} reads" for case in CASES))
        say(f"{name} mode, RTL with SDF against the transistor sequencer: CLK to RWL_EN "
            f"{result['clk_rwl_en_ns']:.3f} against {paths[name]['t_clk_rwl_en'] / NS:.3f} ns, STROBE width "
            f"{result['strobe_width_ns']:.3f} "
            f"against {paths[name]['t_strobe_width'] / NS:.3f} ns, write window {result['wwl_window_ns']:.3f} "
            f"against {paths[name]['t_wwl_window'] / NS:.3f} ns")
    say(f"CPU {cpu['blocks']:.1f} s in block decks, {cpu['logic']:.1f} s in synthesis, STA and Icarus")
    values = figures(results, paths)
    for name in MARGINS:
        if name not in values:
            say(f"no {name} was measured in either mode")
    (top / "figures.json").write_text(json.dumps({"results": results, "figures": values}, indent=2))
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, bench.BenchError, fit.FitError, seq_reset.CheckError, OSError) as error:
        print(f"march: failed: {error}", flush=True)
        sys.exit(1)
