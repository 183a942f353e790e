#!/usr/bin/env python3
"""Sequencer through the OpenROAD flow of the ihp-sg13g2 platform"""

import argparse
import fnmatch
import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sequencer_spice import OUTPUT_PINS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
SDC = ROOT / "flow" / "sequencer" / "sequencer.sdc"
RTL = ROOT / "rtl" / "sequencer.sv"
FRAME = ROOT / "scripts" / "fill_frame.py"
RECORD = "flow_record.json"
RESULTS = ["6_final.gds", "6_final.v", "6_final.spef", "6_final.odb"]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DATA_CHECKS = {
    "u_window/B": "precharge width",
    "u_window/C": "latched request setup",
    "u_strobe_gate/B": "strobe width",
    "u_wwl_and/B": "write word line width",
}
KIT_FILL = {1: "Activ", 5: "GatPoly", 8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}
FLOW_FILL = {126: "TopMetal1", 134: "TopMetal2"}
FILLER_STEPS = ["Start filling ActGatP", "Start filling Metal", "Filling M1", "Filling M2", "Filling M3",
                "Filling M4", "Filling M5", "Skip TopMetal fill"]
FILLER_MACROS = ["sg13g2_filler_ActGatP.lym", "sg13g2_filler_Metal.lym"]
DENSITY_LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CORES = 2
FLOW_LIMIT = 1800
FILL_LIMIT = 300
DRC_LIMIT = 1200
STA_LIMIT = 300

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(", re.M)
KEPT_TYPES = re.compile(r"sg13g2_(dlygate\w+|buf_\d+|inv_\d+)$")
CONSTRAINED_PIN = re.compile(r"\b(u_[\w*]+)/(\w+)")
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\?[\w\[\]]+)\s*\)")
NUMBER = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"


class FlowError(Exception):
    pass


def run(command, log, cwd, limit, env=None):
    print("  " + " ".join(str(part) for part in command), flush=True)
    try:
        with open(log, "w") as handle:
            result = subprocess.run([str(part) for part in command], cwd=cwd, env=env, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=limit)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{Path(str(command[0])).name} ran past {limit} s (log {log})")
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{Path(str(command[0])).name} exited with {result.returncode} (log {log}):\n"
                        + "\n".join(tail))


def require(path, what):
    if not Path(path).is_file():
        raise FlowError(f"no {what} ({path})")
    return Path(path)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def flow_inputs():
    """Digest of every project file that the flow reads or that sets how it runs."""
    paths = [RTL, Path(__file__).resolve()] + sorted(CONFIG.parent.iterdir())
    return {str(path.relative_to(ROOT)): digest(path) for path in paths if path.is_file()}


def write_record(work, results, inputs, setting):
    record = {"inputs": inputs, "setting": setting,
              "results": {name: digest(results / name) for name in RESULTS}}
    (work / RECORD).write_text(json.dumps(record, indent=2) + "\n")


def check_record(work, results, inputs, setting):
    """Refuse results that do not come from the current RTL and flow configuration."""
    path = work / RECORD
    if not path.is_file():
        raise FlowError(f"no {RECORD} in {work}, so the results there are of no known run; run make netlists")
    try:
        record = json.loads(path.read_text())
        stale = [name for name, value in inputs.items() if record["inputs"].get(name) != value]
        stale += [name for name in record["inputs"] if not (ROOT / name).is_file()]
        stale += [f"setting {key}" for key, value in setting.items() if record["setting"].get(key) != value]
        changed = [name for name in RESULTS if record["results"].get(name) != digest(results / name)]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    if stale:
        raise FlowError(f"the flow in {work} ran on other inputs ({', '.join(sorted(set(stale)))}); run make netlists")
    if changed:
        raise FlowError(f"results changed since the flow wrote them: {', '.join(changed)}")


def route_violations(log, report):
    """Violations left by the detailed router, from its log and its report."""
    counts = re.findall(r"Number of violations = (\d+)", require(log, "detailed routing log").read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    from_log = int(counts[-1])
    from_report = 0
    if Path(report).is_file():
        from_report = len(re.findall(r"^\s*violation type:", Path(report).read_text(), re.M))
    if from_report != from_log:
        raise FlowError(f"the router's log gives {from_log} violations and {report} lists {from_report}")
    return from_log


def drc_violations(run_dir):
    """Markers in the result databases of the kit's KLayout deck."""
    databases = sorted(Path(run_dir).glob("*.lyrdb"))
    if not databases:
        raise FlowError(f"the DRC deck wrote no result database in {run_dir}")
    merged = [path for path in databases if path.name.endswith("_full.lyrdb")]
    total = 0
    rules = {}
    for database in merged or databases:
        root = ElementTree.parse(database).getroot()
        items = root.find("items")
        if items is None:
            raise FlowError(f"no items section in {database}")
        for item in items.findall("item"):
            category = (item.findtext("category") or "?").strip("'")
            rules[category] = rules.get(category, 0) + 1
            total += 1
    return total, rules


def filler_result(filler_log, strip_log):
    """Fill shapes that the kit's filler added on each of its layers."""
    missing = [step for step in FILLER_STEPS if step not in filler_log]
    if missing:
        raise FlowError("the filler's log lacks " + ", ".join(f"'{step}'" for step in missing))
    counts = {}
    for line in strip_log.splitlines():
        if not line.startswith("fill "):
            continue
        match = re.fullmatch(r"fill (\d+)/22 before (\d+) after (\d+)", line.strip())
        if not match:
            raise FlowError(f"unreadable fill count: {line.strip()}")
        layer, before, after = (int(value) for value in match.groups())
        counts[layer] = (before, after)
    added = {}
    for layer, name in KIT_FILL.items():
        before, after = counts.get(layer, (0, 0))
        if after <= before:
            raise FlowError(f"the filler added no {name} fill")
        added[name] = after - before
    for layer, name in FLOW_FILL.items():
        if layer not in counts or counts[layer][0] != counts[layer][1] or counts[layer][0] == 0:
            raise FlowError(f"the flow's {name} fill is missing or was changed by the filler")
    return added


def densities(text):
    """Layer densities from the density table of the kit's deck, in percent."""
    found = {}
    for name, value, limits in re.findall(r"\b(\w+)\s+Density % =\s*(\S+)%\s+\[(.*?)\]", text):
        try:
            found[name] = (float(value), limits)
        except ValueError:
            raise FlowError(f"unreadable {name} density: {value}")
    missing = [name for name in DENSITY_LAYERS if name not in found]
    if missing:
        raise FlowError("no density in the deck's log for " + ", ".join(missing))
    return {name: found[name] for name in DENSITY_LAYERS}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def connections(verilog):
    """Pin to net of every kit cell instance, with escaped names unescaped."""
    cells = {}
    for match in re.finditer(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", verilog, re.M | re.S):
        cell_type, name, body = match.groups()
        pins = {pin: net.lstrip("\\") for pin, net in CONNECTION.findall(body)}
        cells[name.lstrip("\\")] = (cell_type, pins)
    return cells


def constrained_inputs_moved(rtl, routed, constraints):
    """Gate inputs named in the constraints that no longer trace back to their RTL net."""
    written = connections(rtl)
    placed = connections(routed)
    drivers = {}
    for name, (cell_type, pins) in placed.items():
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers[net] = (name, cell_type, pins)

    def source(net):
        # Trace back through the buffers that the flow inserted
        seen = set()
        while net in drivers and net not in seen:
            seen.add(net)
            name, cell_type, pins = drivers[net]
            if name.startswith("u_") or not re.fullmatch(r"sg13g2_buf_\d+", cell_type) or "A" not in pins:
                break
            net = pins["A"]
        return net

    moved = []
    for pattern, pin in sorted(set(CONSTRAINED_PIN.findall(constraints))):
        names = fnmatch.filter(written, pattern)
        if not names:
            raise FlowError(f"the constraints name {pattern}/{pin}, which the RTL does not instantiate")
        for name in names:
            if pin in OUTPUT_PINS:
                continue
            net = written[name][1].get(pin)
            if net is None:
                raise FlowError(f"{name}/{pin} is not connected to a plain net in the RTL")
            if name not in placed or source(placed[name][1].get(pin, "")) != net:
                moved.append(f"{name}/{pin}")
    return moved


def sta_script(corner, results, liberty):
    return f"""read_liberty {liberty}
read_verilog {results / '6_final.v'}
link_design sequencer
read_spef {results / '6_final.spef'}
set sta_corner {corner}
read_sdc {SDC}
puts "corner {corner}"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== worst setup path"
report_checks -path_delay max -sort_by_slack -format full_clock_expanded -digits 3
puts "== worst hold path"
report_checks -path_delay min -sort_by_slack -format full_clock_expanded -digits 3
puts "== reset recovery"
report_checks -rise_from [get_ports RST_N] -path_delay max -sort_by_slack -format full_clock_expanded -digits 4
puts "== endpoints"
report_checks -path_delay min_max -group_path_count 40 -format end -digits 3
puts "== design rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== setup"
check_setup -verbose
"""


def parse_sta(text, corner):
    setup = re.search(rf"^worst slack max {NUMBER}$", text, re.M)
    hold = re.search(rf"^worst slack min {NUMBER}$", text, re.M)
    if not setup or not hold:
        raise FlowError(f"{corner}: no worst slack in the STA log")
    recovery = text.split("== reset recovery", 1)[-1].split("== endpoints", 1)[0]
    slack = re.search(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)", recovery, re.M)
    if not slack:
        raise FlowError(f"{corner}: no path from RST_N in the STA log")

    def worst_path(section):
        part = text.split(section, 1)[-1]
        start = re.search(r"^Startpoint: (.*)$", part, re.M)
        end = re.search(r"^Endpoint: (.*)$", part, re.M)
        return f"{start.group(1) if start else '?'} to {end.group(1) if end else '?'}"

    rules = text.split("== design rules", 1)[-1].split("== setup", 1)[0]
    pins = "|".join(re.escape(pin) for pin in DATA_CHECKS)
    setup_ends = (text.split("max_delay/setup group clk", 1)[-1].split("group strobe", 1)[0]
                  + text.split("max_delay/setup group strobe", 1)[-1].split("== design rules", 1)[0])
    checks = re.findall(rf"^({pins}) \(\w+\)\s+\S+\s+\S+\s+(-?[0-9.]+) \((?:MET|VIOLATED)\)$", setup_ends, re.M)
    if sorted(pin for pin, _ in checks) != sorted(DATA_CHECKS):
        raise FlowError(f"{corner}: the data checks are not all in the STA log")
    return {
        "setup": float(setup.group(1)),
        "hold": float(hold.group(1)),
        "reset_slack": float(slack.group(1)),
        "checks": checks,
        "rule_violations": len(re.findall(r"\(VIOLATED\)", rules)),
        "setup_path": worst_path("== worst setup path"),
        "hold_path": worst_path("== worst hold path"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--reuse", action="store_true",
                        help="judge the last run again without rerunning the flow, if it ran on the current inputs")
    parser.add_argument("--flow-only", action="store_true", help="run the flow and stop before the checks")
    args = parser.parse_args()

    start = time.monotonic()
    work = Path(args.work).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    python_exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "sequencer" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "sequencer" / "base"
    klayout_tech = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    drc_deck = klayout_tech / "drc" / "run_drc.py"
    filler = klayout_tech / "scripts" / "filler.py"

    try:
        # Check the tools and inputs
        for tool in ["make", "openroad", "sta", "yosys", "klayout"]:
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on the PATH")
        for path, what in [(flow_home / "Makefile", "flow Makefile"), (CONFIG, "flow configuration"),
                           (SDC, "constraints"), (RTL, "RTL"), (drc_deck, "kit DRC deck"),
                           (python_exe, "Python with the klayout module"), (filler, "kit filler"),
                           (FRAME, "seal frame script")]:
            require(path, what)
        for macro in FILLER_MACROS:
            require(klayout_tech / "macros" / macro, "kit filler macro")
        # Keep the delay cells and the drivers that the RTL places by name. The flops
        # and gates stay free, because the clock tree must reconnect the flops.
        keep = sorted(name for cell, name in INSTANCE.findall(RTL.read_text()) if KEPT_TYPES.match(cell))
        if not keep:
            raise FlowError(f"no delay or driver cells instantiated in {RTL}")
        work.mkdir(parents=True, exist_ok=True)
        setting = {"flow_home": str(flow_home), "pdk_root": str(pdk_root), "cores": CORES}
        inputs = flow_inputs()

        # Run the stock flow from synthesis to the final GDS
        if not args.reuse:
            (work / RECORD).unlink(missing_ok=True)
            for folder in ["logs", "objects", "reports", "results"]:
                shutil.rmtree(work / folder, ignore_errors=True)
            print(f"running the flow on {RTL.relative_to(ROOT)} with {len(keep)} delay and driver cells kept", flush=True)
            env = dict(os.environ, SEQUENCER_KEEP_CELLS=" ".join(keep), PDK_ROOT=str(pdk_root))
            for tool, variable in [("openroad", "OPENROAD_EXE"), ("sta", "OPENSTA_EXE"), ("yosys", "YOSYS_EXE")]:
                if shutil.which(tool):
                    env.setdefault(variable, shutil.which(tool))
            run(["make", "-f", flow_home / "Makefile", f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
                 f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"], work / "flow.log", work, FLOW_LIMIT, env)
        for name in RESULTS:
            require(results / name, f"flow result {name}")

        # Record the inputs of a new run, or check that the last run had the current ones
        if args.reuse:
            check_record(work, results, inputs, setting)
            print(f"reusing the flow run in {work}, made from the current RTL and configuration", flush=True)
        else:
            write_record(work, results, inputs, setting)
        if args.flow_only:
            print(f"flow results in {results}, checks left for the seq_flow bench", flush=True)
            return 0

        # Check that every gate input that the constraints name still carries its RTL signal
        netlist = (results / "6_final.v").read_text()
        moved = constrained_inputs_moved(RTL.read_text(), netlist, SDC.read_text())
        if moved:
            raise FlowError("constrained gate inputs moved by the flow: " + ", ".join(moved))
        print("every gate input that the constraints name carries its RTL signal", flush=True)

        # Count the cells of the routed netlist
        cells = len(re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", netlist, re.M))
        print(f"{cells} cells in the routed netlist", flush=True)

        # Read the detailed router's violations
        routed = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
        print(f"{routed} violations left by the detailed router", flush=True)

        # Fill Activ, GatPoly and Metal1 to Metal5 with the kit's filler, and leave the
        # flow's own TopMetal1 and TopMetal2 fill as it is
        print("filling the routed block with the kit's filler", flush=True)
        cpu = children_cpu()
        fill_dir = work / "fill"
        shutil.rmtree(fill_dir, ignore_errors=True)
        fill_dir.mkdir(parents=True)
        routed_gds = results / "6_final.gds"
        framed = fill_dir / "framed.gds"
        framed_filled = fill_dir / "framed_filled.gds"
        filled = fill_dir / "sequencer_filled.gds"

        # The filler fills only the holes of an EdgeSeal ring, so the block gets a ring
        # just outside its boundary for the fill and loses it again afterwards
        run([python_exe, FRAME, "frame", routed_gds, framed], fill_dir / "frame.log", work, FILL_LIMIT)

        # The filler finds its macros under $PDK_ROOT/$PDK, so PDK must name this kit
        fill_env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
        run(["klayout", "-n", "sg13g2", "-zz", "-r", filler, "-rd", f"output_file={framed_filled}",
             "-rd", "no_topmetal", framed], fill_dir / "filler.log", work, FILL_LIMIT, fill_env)
        require(framed_filled, "filler output")
        run([python_exe, FRAME, "strip", framed_filled, filled, routed_gds], fill_dir / "strip.log", work,
            FILL_LIMIT)
        require(filled, "filled GDS")
        added = filler_result((fill_dir / "filler.log").read_text(errors="replace"),
                              (fill_dir / "strip.log").read_text(errors="replace"))
        print("  fill shapes added: " + ", ".join(f"{name} {count}" for name, count in added.items()))
        print(f"  fill took {children_cpu() - cpu:.1f} s of CPU, filled layout in {filled}", flush=True)

        # Run the kit's DRC deck on the filled GDS, one thread. The global density rules
        # run apart, so that their share of the count is seen; both parts are counted.
        cpu = children_cpu()
        markers = {}
        for part, switch in [("rules", "--no_density"), ("density", "--density_only")]:
            print(f"running the kit's KLayout DRC deck, {part}", flush=True)
            drc_dir = work / "drc" / part
            shutil.rmtree(drc_dir, ignore_errors=True)
            drc_dir.mkdir(parents=True)
            try:
                run([python_exe, drc_deck, f"--path={filled}", "--topcell=sequencer",
                     f"--run_dir={drc_dir}", "--mp=1", "--density_thr=1", switch],
                    work / f"drc_{part}.log", work, DRC_LIMIT)
            except FlowError as error:
                # The deck exits 1 when it finds violations; only a missing database is a failure
                if not list(drc_dir.glob("*.lyrdb")):
                    raise
                print(f"  the deck reported violations ({str(error).splitlines()[0]})", flush=True)
            markers[part], rules = drc_violations(drc_dir)
            for rule, count in sorted(rules.items()):
                print(f"  {rule}: {count}")
        for name, (value, limits) in densities((work / "drc_density.log").read_text(errors="replace")).items():
            print(f"  {name} density {value:.2f} % [{limits}]")
        print(f"{markers['rules']} DRC markers outside the density rules, {markers['density']} density markers",
              flush=True)
        print(f"  DRC took {children_cpu() - cpu:.1f} s of CPU", flush=True)

        # Time each corner with only its own Liberty loaded
        timing = {}
        for corner, liberty in LIBERTY.items():
            print(f"timing the routed block at the {corner} corner", flush=True)
            script = work / f"sta_{corner}.tcl"
            script.write_text(sta_script(corner, results, pdk_root / "ihp-sg13g2" / "libs.ref"
                                         / "sg13g2_stdcell" / "lib" / liberty))
            log = work / f"sta_{corner}.log"
            run(["sta", "-no_init", "-no_splash", "-exit", script], log, work, STA_LIMIT)
            timing[corner] = parse_sta(log.read_text(errors="replace"), corner)
            result = timing[corner]
            print(f"  setup {result['setup']:.3f} ns, {result['setup_path']}")
            print(f"  hold {result['hold']:.3f} ns, {result['hold_path']}")
            for pin, slack in result["checks"]:
                print(f"  {DATA_CHECKS[pin]} check at {pin}: slack {float(slack):.3f} ns")
            print(f"  {result['rule_violations']} slew, capacitance or fanout violations")
    except (FlowError, OSError) as error:
        print(f"seq_flow failed: {error}", file=sys.stderr)
        return 1

    # Take the worse corner for each figure
    setup_corner = min(timing, key=lambda corner: timing[corner]["setup"])
    hold_corner = min(timing, key=lambda corner: timing[corner]["hold"])
    recovery = re.search(r"set reset_recovery ([0-9.]+)", SDC.read_text())
    if not recovery:
        print(f"seq_flow failed: no reset_recovery in {SDC}", file=sys.stderr)
        return 1
    needed = max(float(recovery.group(1)) - result["reset_slack"] for result in timing.values())
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"RST_N needs {needed:.3f} ns before CLK, constrained to {float(recovery.group(1)):.3f} ns")
    print(f"cell_count = {cells}")
    print(f"route_violations = {routed}")
    print(f"drc_violations = {markers['rules'] + markers['density']}")
    print(f"drc_density_markers = {markers['density']}")
    print(f"setup_slack_ns = {timing[setup_corner]['setup']:.4f}")
    print(f"hold_slack_ns = {timing[hold_corner]['hold']:.4f}")
    print(f"reset_recovery_ns = {needed:.4f}")
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
