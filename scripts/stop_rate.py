#!/usr/bin/env python3
"""Stop rate of the macro's read path in ngspice"""
import argparse
import csv
import os
import random
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_benches import (BITS, ECONOMY, FAST, MAX_STEP_NS, WORDS, Cycle, Run, ns,  # noqa: E402
                         power_up_state, source_lines)
from gen_netlists import DATA_WIRE_FF, PHASE_WIRE_FF, WORDLINE_WIRE_FF, buses, wrap  # noqa: E402
from model_fit import net_capacitance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
COLUMNS = 2

# written by `signoff extract signoff/potbuf.toml column`
EXTRACTED_COLUMN = ROOT / "build/extracted/column.spice"

# Gate load of one column on each control line (fF), from a charge integral of
# one schematic column at typ, 1.2 V, with the line ramped alone. The wiring of
# each missing column is added from the extracted netlist.
COLUMN_LOAD_FF = {"PRE_B": 10.3, "SEN_B": 11.0, "WE": 7.1, "STROBE": 1.05}
CELL_LOAD_FF = {"RWL": 0.35, "WWL": 1.15, "WWLB": 0.51}
Q_WIRE_FF = 5.0


@dataclass
class ShiftedRun(Run):
    offset_ns: float = 0.0

    def rise(self, index):
        return (index + 1) * self.mode.period_ns + self.offset_ns


def column_wiring_ff():
    """Extracted wiring (fF) of one column on each line that the slice loads for the missing columns."""
    if not EXTRACTED_COLUMN.is_file():
        sys.exit(f"no {EXTRACTED_COLUMN.relative_to(ROOT)}; run `signoff extract signoff/potbuf.toml column` first")
    text = EXTRACTED_COLUMN.read_text()
    wiring = {}
    for line in CELL_LOAD_FF:
        wiring[line] = [net_capacitance(text, "column", f"{line}{row}") * 1e15 for row in range(WORDS)]
    for line in COLUMN_LOAD_FF:
        wiring[line] = net_capacitance(text, "column", line) * 1e15
    return wiring


def slice_netlist():
    """The macro with COLUMNS columns and the rest of the array as capacitors."""
    missing = BITS - COLUMNS
    wiring = column_wiring_ff()
    address = buses("A", count=4)
    data = buses("D", count=BITS)
    outputs = buses("Q", count=COLUMNS)
    latched_address = buses("A_L", count=4)
    latched_data = buses("D_L", count=BITS)
    word_lines = " ".join(buses(name, count=WORDS) for name in ("RWL", "WWL", "WWLB"))
    lines = ["* potbuf read-path slice",
             wrap(f".subckt potbuf_slice CLK CEN WEN {address} {data} SPEED RST_N {outputs} VDD VDDL VSS"),
             wrap(f"Xsequencer CLK CEN WEN {address} {data} SPEED RST_N DONE PRE_B RPRE_B RWL_EN WWL_EN "
                  f"CUT_EN WE STROBE SEN_B {latched_address} {latched_data} SPEED_L VDDL VSS sequencer"),
             wrap(f"Xdecoder {latched_address} RPRE_B RWL_EN WWL_EN CUT_EN {word_lines} VDD VSS decoder")]
    for bit in range(COLUMNS):
        lines.append(wrap(f"Xcolumn{bit} {word_lines} PRE_B SEN_B WE D_L{bit} STROBE Q{bit} VDD VSS column"))
    lines.append("Xreplica RWL_EN RPRE_B SPEED_L DONE VDD VSS replica")

    # word lines: stub, and the gates and wiring of the missing columns
    for name, load in CELL_LOAD_FF.items():
        for row in range(WORDS):
            total = WORDLINE_WIRE_FF + missing * (load + wiring[name][row])
            lines.append(f"C{name.lower()}{row} {name}{row} VSS {total:.2f}f")

    # phase lines: wire, and the missing columns with their wiring
    for name in ("PRE_B", "RPRE_B", "SEN_B", "WE", "STROBE", "RWL_EN", "WWL_EN", "CUT_EN"):
        load = PHASE_WIRE_FF + missing * (COLUMN_LOAD_FF.get(name, 0.0) + wiring.get(name, 0.0))
        lines.append(f"C{name.lower()} {name} VSS {load:.2f}f")
    for bit in range(BITS):
        lines.append(f"Cd_l{bit} D_L{bit} VSS {DATA_WIRE_FF}f")
    lines.append(".ends potbuf_slice")
    return lines


def variant_run(mode, seed):
    """Reset, three writes, then ten accesses, mostly reads, at a random clock phase."""
    draw = random.Random(seed)
    words = draw.sample(range(WORDS), 3)
    cycles = [Cycle("reset"), Cycle("reset")]
    for word in words:
        cycles.append(Cycle("write", word, draw.randrange(1 << BITS)))
    for _ in range(10):
        word = draw.choice(words)
        if draw.random() < 0.25:
            cycles.append(Cycle("write", word, draw.randrange(1 << BITS)))
        else:
            cycles.append(Cycle("read", word))
    offset = round(draw.uniform(0.0, mode.period_ns), 3)
    return ShiftedRun(mode, mode.period_ns / 2, cycles, offset_ns=offset)


def corner_lines(corner):
    return [f".lib {PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
            f".param vdd_eco={corner['params']['vdd_eco']}"]


def deck(run, corner, options, step_ns):
    lines = ["potbuf read-path slice, stop-rate variant", *corner_lines(corner),
             f".option {options}" if options else "",
             f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    # The routed sequencer stands in for the synthesised one, which has the same subcircuit name
    for path in sorted((ROOT / "build/netlist").glob("*.spice")):
        if path.name != "sequencer.spice":
            lines.append(f".include {path}")
    lines += [f".include {ROOT}/spice/decoder.spice", f".include {EXTRACTED_COLUMN}", ""]
    lines += slice_netlist()
    lines += ["", f".param supply={{{run.mode.supply}}}", ".csparam supply = {supply}",
              "Vvdd VDD 0 {supply}", "Vvddl VDDL 0 {supply}", "Vbuf VBUF 0 {supply}"]

    # stimulus and power-up state as in the macro decks
    lines += source_lines(run)
    lines.append(wrap(f"Xdut CLK CEN WEN {buses('A', count=4)} {buses('D', count=BITS)} SPEED RST_N "
                      f"{buses('Q', count=COLUMNS)} VDD VDDL 0 potbuf_slice"))
    for bit in range(COLUMNS):
        lines.append(f"Xload_q{bit} qload{bit} Q{bit} VBUF 0 sg13g2_buf_1")
        lines.append(f"Cwire_q{bit} Q{bit} 0 {Q_WIRE_FF}f")

    lines += power_up_state(range(COLUMNS))

    # reads checked on the slice's columns only
    memory, checks = {}, ["let errors = 0"]
    for index, cycle in enumerate(run.cycles):
        if cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            at = ns(run.rise(index + 1) - 0.2)
            for bit in range(COLUMNS):
                name = f"r{index}b{bit}"
                checks.append(f"meas tran {name} find v(Q{bit}) at={at}n")
                level = "lt 0.8 * supply" if (memory[cycle.address] >> bit) & 1 else "gt 0.2 * supply"
                checks.append(f"let errors = errors + ({name} {level})")
    end = run.rise(len(run.cycles))
    lines += [".control", "set num_threads=1",
              "save v(CLK) " + " ".join(f"v(Q{bit})" for bit in range(COLUMNS)),
              f"tran 10p {ns(end)}n 0 {ns(step_ns)}n",
              "let points = length(time)",
              "let last = time[points - 1] * 1e9",
              'echo "time_points = $&points"',
              'echo "end_ns = $&last"',
              *checks,
              'echo "bit_errors = $&errors"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", end


def spiceinit():
    osdi = PDK / "libs.tech/ngspice/osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                     [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs")]) + "\n"


def run_variant(folder, text, end_ns):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env={**os.environ, "HOME": str(folder)})
        _, _, usage = os.wait4(process.pid, 0)
    log = (folder / "run.log").read_text(errors="replace")

    def figure(name):
        found = re.findall(rf"^{name} = ([-0-9.e+]+)", log, re.M)
        return float(found[-1]) if found else None
    stop = re.search(r"[Tt]imestep too small.*?time = ([-0-9.e+]+)", log)
    reached = figure("end_ns")
    finished = reached is not None and reached >= end_ns - 0.01 and stop is None
    return {"finished": finished,
            "stop_ns": float(stop.group(1)) * 1e9 if stop else None,
            "end_ns": reached,
            "points": figure("time_points"),
            "bit_errors": figure("bit_errors"),
            "cpu_s": round(usage.ru_utime + usage.ru_stime, 1)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tag", required=True, help="name of this option set or circuit")
    parser.add_argument("--corner", default="sf")
    parser.add_argument("--mode", choices=("fast", "eco"), default="fast")
    parser.add_argument("--variants", type=int, default=24)
    parser.add_argument("--first", type=int, default=0, help="seed of the first variant")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--options", default="method=gear klu rshunt=1e12")
    parser.add_argument("--max-step", type=float, default=None, help="ns; the macro decks' value by default")
    args = parser.parse_args()

    limits = tomllib.loads((ROOT / "signoff/potbuf.limits.toml").read_text())
    corner = next(c for c in limits["corner"] if c["name"] == args.corner)
    mode = FAST if args.mode == "fast" else ECONOMY
    for option in args.options.split():
        name, _, value = option.partition("=")
        bound = {"trtol": 7, "abstol": 1e-12, "chgtol": 1e-14}.get(name)
        if bound is not None and float(value) > bound:
            sys.exit(f"{option} loosens the step control; refused")

    top = ROOT / "build/stoprate" / args.tag
    seeds = range(args.first, args.first + args.variants)
    jobs = []
    max_step = args.max_step or MAX_STEP_NS
    for seed in seeds:
        run = variant_run(mode, seed)
        text, end = deck(run, corner, args.options, max_step)
        jobs.append((seed, top / f"v{seed:03d}", text, end, run.offset_ns))

    print(f"{args.tag}: {len(jobs)} variants at {args.corner}, {args.mode} mode, options '{args.options}', "
          f"maximum step {max_step} ns, {args.jobs} at a time", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_variant, folder, text, end): (seed, offset)
                   for seed, folder, text, end, offset in jobs}
        for future, (seed, offset) in futures.items():
            result = future.result()
            results[seed] = {"seed": seed, "offset_ns": offset, **result}
            state = "finished" if result["finished"] else f"STOPPED at {result['stop_ns']} ns"
            print(f"  variant {seed:3d}: {state}, {result['points']} points, "
                  f"{result['cpu_s']} s CPU, {result['bit_errors']} bit errors", flush=True)

    rows = [results[seed] for seed in seeds]
    with open(top / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    stopped = sum(not row["finished"] for row in rows)
    errors = sum(row["bit_errors"] or 0 for row in rows if row["finished"])
    cpu = sum(row["cpu_s"] or 0 for row in rows)
    points = [row["points"] for row in rows if row["finished"] and row["points"]]
    mean_points = sum(points) / len(points) if points else 0
    print(f"{args.tag}: stops = {stopped} of {len(rows)}, bit errors in finished runs = {errors:g}, "
          f"CPU = {cpu / 60:.1f} min, mean points of a finished run = {mean_points:.0f}")


if __name__ == "__main__":
    main()
