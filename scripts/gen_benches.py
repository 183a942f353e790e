#!/usr/bin/env python3
"""Whole-macro testbenches

Writes the macro decks in benches/ from one description of each run. The
decks are committed beside this script.
"""
from dataclasses import dataclass, field
import sys
from pathlib import Path

from gen_netlists import wrap

BITS = 16
WORDS = 16
EDGE_NS = 0.1
Q_WIRE_FF = 5.0

# The charge tolerance floor hides the sense and replica nodes from the step
# control, so the step is capped. Longer steps over their edges stopped runs.
MAX_STEP_NS = 0.1

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
# addresses 0, 5, 10 and 15 use every line of both predecoders
PREDECODER_WORDS = [0, 5, 10, 15]

# The column is not included here. It is a cell of the sign-off configuration, which
# supplies its extracted netlist. That netlist is flat, so the decks name the column's
# inner nets as it does (xcell0_q, xsense_x), because signoff renames them only in a
# cell that a deck instantiates itself.
INCLUDES = [
    "$ROOT/build/netlist/sequencer_routed.spice",
    "$ROOT/spice/decoder.spice",
    "$ROOT/spice/potbuf.spice",
]


@dataclass
class Mode:
    name: str
    speed: int
    period_ns: float
    supply: str


FAST = Mode("fast", 1, 10.0, "vdd")
ECONOMY = Mode("economy", 0, 25.0, "vdd_eco")


@dataclass
class Cycle:
    kind: str            # reset, idle, stopped (idle, no clock edge), write, read
    address: int = 0
    data: int = 0


@dataclass
class Run:
    mode: Mode
    high_ns: float
    cycles: list
    tail_ns: float = 0.0
    clock_stops_high: bool = False
    memory: dict = field(default_factory=dict)

    # no cycle is cut short by RST_N
    interrupted = -1

    def rise(self, index):
        # The operating point starts every node settled, so the first edge comes half a
        # period in. A longer lead only costs time points.
        return (index + 0.5) * self.mode.period_ns

    def high(self, index):
        return self.high_ns

    def end_ns(self):
        return self.rise(len(self.cycles)) + self.tail_ns


@dataclass
class HeldRun(Run):
    """A run whose clock stays high for hold_ns more in cycle held."""
    held: int = -1
    hold_ns: float = 0.0

    def rise(self, index):
        return super().rise(index) + (self.hold_ns if index > self.held else 0.0)

    def high(self, index):
        return self.high_ns + (self.hold_ns if index == self.held else 0.0)


@dataclass
class ResetRun(Run):
    """A run whose RST_N falls after_ns into cycle interrupted and rises recovery_ns before the next edge."""
    interrupted: int = -1
    after_ns: float = 0.0
    recovery_ns: float = 0.0

    def reset_pulse(self):
        return (self.rise(self.interrupted) + self.after_ns, self.rise(self.interrupted + 1) - self.recovery_ns)


def reset_cycles():
    """One clocked cycle with RST_N low.

    The staged reset holds every phase output idle from the operating point on, and the
    one clock edge clears the registers that have no reset pin of their own.
    """
    return [Cycle("reset")]


def pattern(words, data_of):
    cycles = []
    for word in words:
        cycles.append(Cycle("write", word, data_of(word)))
    for word in words:
        cycles.append(Cycle("read", word))
    return cycles


def checkerboard_and_inverse(words):
    return (pattern(words, lambda w: CHECKERBOARD[w])
            + pattern(words, lambda w: CHECKERBOARD[w] ^ 0xFFFF))


def ns(time_ns):
    """A time in ns to the picosecond; %g keeps six digits, which merged the edges of a 60 us deck."""
    return f"{time_ns:.3f}".rstrip("0").rstrip(".")


class Waves:
    """PWL points of every stimulus, in volts of the supply fraction."""

    def __init__(self):
        self.points = {}

    def set(self, name, time_ns, level):
        points = self.points.setdefault(name, [(0.0, level)])
        if points[-1][1] == level:
            return
        points.append((time_ns, points[-1][1]))
        points.append((time_ns + EDGE_NS, level))

    def pwl(self, name, supply):
        parts = []
        for time_ns, level in self.points[name]:
            parts.append(f"{ns(time_ns)}n {'{' + supply + '}' if level else '0'}")
        return wrap("PWL(" + " ".join(parts) + ")")


def stimulus(run):
    mode = run.mode
    waves = Waves()
    low_ns = mode.period_ns - run.high_ns
    for name in ["CLK", "CEN", "WEN", "SPEED", "RST_N"] + [f"A{b}" for b in range(4)] + [f"D{b}" for b in range(BITS)]:
        waves.points[name] = [(0.0, 0)]
    waves.points["CEN"] = [(0.0, 1)]
    waves.points["WEN"] = [(0.0, 1)]
    waves.points["SPEED"] = [(0.0, mode.speed)]

    last_reset = max((i for i, c in enumerate(run.cycles) if c.kind == "reset"), default=-1)
    for index, cycle in enumerate(run.cycles):
        rise = run.rise(index)
        setup = rise - low_ns / 2
        if cycle.kind == "stopped":
            waves.set("CEN", setup, 1)
            continue
        if cycle.kind in ("reset", "idle"):
            waves.set("CEN", setup, 1)
        else:
            waves.set("CEN", setup, 0)
            waves.set("WEN", setup, 0 if cycle.kind == "write" else 1)
            for b in range(4):
                waves.set(f"A{b}", setup, (cycle.address >> b) & 1)
            if cycle.kind == "write":
                for b in range(BITS):
                    waves.set(f"D{b}", setup, (cycle.data >> b) & 1)
        waves.set("CLK", rise, 1)
        last = index == len(run.cycles) - 1
        if not (last and run.clock_stops_high):
            waves.set("CLK", rise + run.high(index), 0)
        if index == last_reset:
            # release reset while the clock is low
            waves.set("RST_N", rise + run.high(index) + low_ns / 2, 1)
        if index == run.interrupted:
            fall, release = run.reset_pulse()
            waves.set("RST_N", fall, 0)
            waves.set("RST_N", release, 1)
    if last_reset < 0:
        waves.points["RST_N"] = [(0.0, 1)]
    return waves


def expected_reads(run):
    memory = dict(run.memory)
    reads = []
    for index, cycle in enumerate(run.cycles):
        if index == run.interrupted:
            memory.pop(cycle.address, None)
        elif cycle.kind == "write":
            memory[cycle.address] = cycle.data
        elif cycle.kind == "read":
            reads.append((index, memory[cycle.address]))
    return reads


def header(title, run, save, initial=None):
    """Deck up to its save line; initial holds the lines of its initial state, the power-up state by default."""
    supply = run.mode.supply
    lines = [f"potbuf {title}",
             "* Generated by scripts/gen_benches.py; edit the script, not this file.", ""]
    for path in INCLUDES:
        lines.append(f".include {path}")
    lines += ["",
              f".param supply={{{supply}}}",
              ".csparam supply = {supply}",
              "",
              "* supplies: VDD array and periphery, VDDL sequencer, VBUF bench buffers",
              "Vvdd VDD 0 {supply}",
              "Vvddl VDDL 0 {supply}",
              "Vbuf VBUF 0 {supply}",
              ""]
    lines.append("* stimulus, each source behind a kit buffer; 2 kohm and 20 fF (40 ps) round the")
    lines.append("* corners of each 0.1 ns PWL edge; driven straight from the source, runs stopped on the buffer")
    lines += source_lines(run)
    lines.append("")
    address = " ".join(f"A{b}" for b in range(4))
    data = " ".join(f"D{b}" for b in range(BITS))
    outputs = " ".join(f"Q{b}" for b in range(BITS))
    lines.append("* macro")
    lines.append(f"Xdut CLK CEN WEN {address}\n+ {data}\n+ SPEED RST_N\n+ {outputs}\n+ VDD VDDL 0 potbuf")
    lines.append("")
    lines.append("* output loads: next-stage buffer and wire estimate")
    for b in range(BITS):
        lines.append(f"Xload_q{b} qload{b} Q{b} VBUF 0 sg13g2_buf_1")
        lines.append(f"Cwire_q{b} Q{b} 0 {Q_WIRE_FF}f")
    lines.append("")
    lines += power_up_state() if initial is None else initial
    lines += [".control", "set num_threads=1"]
    lines += ["save " + " ".join(save[start:start + 20]) for start in range(0, len(save), 20)]
    return lines


def source_lines(run):
    """PWL sources of every input, each rounded by RC and buffered by a kit cell."""
    waves = stimulus(run)
    lines = []
    for name in waves.points:
        low = name.lower()
        lines.append(f"Vsrc_{low} src_{low} 0\n+ {waves.pwl(name, 'supply')}")
        lines.append(f"Rsrc_{low} src_{low} edge_{low} 2k")
        lines.append(f"Csrc_{low} edge_{low} 0 20f")
        lines.append(f"Xin_{low} {name} edge_{low} VBUF 0 sg13g2_buf_1")
    return lines


def power_up_word(row):
    """Word held by row in the power-up state."""
    return CHECKERBOARD[row] ^ 0xFFFF


def power_up_state(columns=range(BITS)):
    """Start every cell and sense latch in a set state.

    Without it the operating point leaves cells near their metastable point, and
    their resolving in the first nanoseconds stopped runs with a time step too small.
    The cells start in the inverse checkerboard, so that a checkerboard write changes
    every bit, and the latches start with Q high.
    """
    def inverse_checkerboard(column, row):
        return ("{supply}", "0") if (power_up_word(row) >> column) & 1 else ("0", "{supply}")

    conditions = []
    for column in columns:
        conditions += cell_conditions(inverse_checkerboard, [column])
        sense = f"xdut.xcolumn{column}.xsense"
        conditions.append(f"v({sense}_x)={{supply}}")
        conditions.append(f"v({sense}_xb)=0")
    return ["* power-up state, set by initial condition", wrap(".ic " + " ".join(conditions)), ""]


def cell_conditions(levels_of, columns=range(BITS)):
    """Initial conditions of Q and QB of every cell in columns; levels_of(column, row) gives both."""
    conditions = []
    for column in columns:
        for row in range(WORDS):
            q, qb = levels_of(column, row)
            cell = f"xdut.xcolumn{column}.xcell{row}"
            conditions.append(f"v({cell}_q)={q}")
            conditions.append(f"v({cell}_qb)={qb}")
    return conditions


def transient(run):
    return [f"tran 10p {ns(run.end_ns())}n 0 {ns(MAX_STEP_NS)}n", "rusage totcputime"]


def word_check(prefix, word, time_ns):
    """Add to errors every Q bit that is not at its level of word at time_ns."""
    lines = []
    for b in range(BITS):
        name = f"{prefix}{b}"
        lines.append(f"meas tran {name} find v(Q{b}) at={ns(time_ns)}n")
        if (word >> b) & 1:
            lines.append(f"let errors = errors + ({name} lt 0.8 * supply)")
        else:
            lines.append(f"let errors = errors + ({name} gt 0.2 * supply)")
    return lines


def bit_checks(run):
    """Sample every Q just before the clock that follows each read."""
    lines = ["let errors = 0"]
    for index, word in expected_reads(run):
        lines += word_check(f"r{index}b", word, run.rise(index + 1) - 0.2)
    lines.append('echo "bit_errors = $&errors"')
    return lines


def save_outputs():
    return [f"v(Q{b})" for b in range(BITS)]


def pattern_deck(title, run):
    lines = header(title, run, save_outputs())
    lines += transient(run) + bit_checks(run)
    lines += ['let points = length(time)', 'echo "time_points = $&points"', ".endc", ".end"]
    return lines


def access_deck(title, mode, high_ns):
    # The sense latches start with Q high, so the read of 0 comes first and both reads move Q
    word = WORDS - 1
    cycles = reset_cycles() + [
        Cycle("write", word, 0x0000), Cycle("read", word),
        Cycle("write", word, 0xFFFF), Cycle("read", word),
    ]
    run = Run(mode, high_ns, cycles)
    lines = header(title, run, ["v(CLK)"] + save_outputs())
    lines += transient(run) + bit_checks(run)

    # time both reads
    reads = [index for index, cycle in enumerate(cycles) if cycle.kind == "read"]
    lines.append("let worst = 0")
    for index, edge in ((reads[0], "fall"), (reads[1], "rise")):
        rise = run.rise(index)
        lines.append(f"meas tran clock{index} when v(CLK)=supply/2 rise=1 td={ns(rise - 0.5)}n")
        for b in range(BITS):
            name = f"q{index}b{b}"
            lines.append(f"meas tran {name} when v(Q{b})=supply/2 {edge}=1 td={ns(rise - 0.5)}n")
            lines.append(f"let worst = max(worst, {name} - clock{index})")
    lines.append("let access_ns = worst * 1e9")
    lines.append('echo "t_access_ns = $&access_ns"')
    lines += [".endc", ".end"]
    return lines


def standby_deck():
    # economy mode, since standby holds data at the economy supply
    mode = Mode("economy", 0, 25.0, "vdd")
    # At the fast corner and 85 C every pattern's supply current was within 0.01 % of its
    # final value 25 us after the bitlines were left floating.
    settle_ns = 30000.0
    window_ns = 5000.0
    hold_ns = 5000.0
    word = 3
    patterns = [
        ("zeros", "fill=0 checker=0", 0x0000),
        ("ones", "fill=1 checker=0", 0xFFFF),
        ("checkerboard", "fill=0 checker=1", CHECKERBOARD[word]),
    ]
    stop = [Cycle("idle")] + [Cycle("stopped")] * int(settle_ns / mode.period_ns)
    cycles = reset_cycles() + stop + [Cycle("read", word)]
    run = Run(mode, mode.period_ns / 2, cycles, tail_ns=hold_ns, clock_stops_high=True)
    settled = run.rise(len(cycles) - 1)

    # cell states by initial condition, one pattern a run
    def pattern_level(column, row):
        level = f"supply*(checker*{(CHECKERBOARD[row] >> column) & 1}+(1-checker)*fill)"
        return f"{{{level}}}", f"{{supply-{level}}}"

    initial = ["* Cells start in the pattern by initial condition, so that three patterns fit one run;",
               "* the pattern benches cover writing them.",
               ".param fill=0 checker=0",
               wrap(".ic " + " ".join(cell_conditions(pattern_level))),
               ""]
    lines = header("standby", run, ["i(Vvdd)", "i(Vvddl)"] + save_outputs(), initial)
    lines.append("set held_errors = 0")

    for name, values, data in patterns:
        lines.append("")
        lines.append(f"* {name}")
        for assignment in values.split():
            lines.append(f"alterparam {assignment}")
        lines += ["reset", f"tran 10p {ns(run.end_ns())}n 0 500n"]

        # mean supply currents once the floating bitlines have settled
        lines.append(f"meas tran idd_{name} avg i(Vvdd) from={ns(settled - window_ns)}n to={ns(settled - 1)}n")
        lines.append(f"meas tran iddl_{name} avg i(Vvddl) from={ns(settled - window_ns)}n to={ns(settled - 1)}n")
        lines.append(f"let {name}_ua = -idd_{name} * 1e6")
        lines.append(f"let {name}_sequencer_ua = -iddl_{name} * 1e6")
        lines.append(f'echo "idd_{name}_ua = $&{name}_ua"')
        lines.append(f"set {name}_ua = $&{name}_ua")
        lines.append(f"set {name}_sequencer_ua = $&{name}_sequencer_ua")

        # clock stopped high after a read: Q must still hold the word
        lines.append("let errors = $held_errors")
        lines += word_check(f"held_{name}", data, run.end_ns() - 1)
        lines.append("set held_errors = $&errors")

    lines.append("")
    lines.append("let worst = max(max($zeros_ua, $ones_ua), $checkerboard_ua)")
    lines.append('echo "idd_ua = $&worst"')
    lines.append("let sequencer = max(max($zeros_sequencer_ua, $ones_sequencer_ua), $checkerboard_sequencer_ua)")
    lines.append('echo "idd_sequencer_ua = $&sequencer"')
    lines.append('echo "clock_high_errors = $held_errors"')
    lines += [".endc", ".end"]
    return lines


def write_high_deck():
    # fast-mode write at the standby supply, then the clock stopped high
    hold_ns = 20000.0
    window_ns = 5000.0
    word = 3
    data = CHECKERBOARD[word]
    cycles = reset_cycles() + [Cycle("write", word, data), Cycle("read", word)]
    written = len(cycles) - 2
    run = HeldRun(FAST, FAST.period_ns / 2, cycles, held=written, hold_ns=hold_ns)
    held_until = run.rise(written) + run.high(written)

    # every other cell holds 0, the leakier value
    initial = ["* Cells start at 0 by initial condition.",
               wrap(".ic " + " ".join(cell_conditions(lambda column, row: ("0", "{supply}")))),
               ""]

    # The hold runs at a 500 ns step. Through the reset, the write and the read, a source
    # with a corner every two MAX_STEP_NS keeps the step under the macro decks' cap, because
    # ngspice starts at a tenth of the gap after each corner and at most doubles from there.
    pace_ns = 2 * MAX_STEP_NS
    accesses = [(0.0, run.rise(written) + 20.0), (held_until - 1.0, run.end_ns())]
    corners = []
    for start, stop in accesses:
        count = int(round((stop - start) / pace_ns))
        corners += [(start + step * pace_ns, step % 2) for step in range(count + 1)]
    initial += ["* step pacing through the accesses",
                wrap("Vpace pace 0 PWL(" + " ".join(f"{ns(time)}n {level}m" for time, level in corners) + ")"),
                "Rpace pace 0 1meg",
                ""]
    lines = header("supply current with the clock stopped high after a write", run,
                   ["i(Vvdd)"] + save_outputs(), initial)
    lines += [f"tran 10p {ns(run.end_ns())}n 0 500n", "rusage totcputime"]

    # mean supply current over the end of the hold, then the word read back
    lines.append(f"meas tran idd avg i(Vvdd) from={ns(held_until - window_ns)}n to={ns(held_until - 1)}n")
    lines.append("let idd_ua = -idd * 1e6")
    lines.append('echo "idd_ua = $&idd_ua"')
    lines += bit_checks(run)
    lines += [".endc", ".end"]
    return lines


def reset_write_deck(mode, after_ns, recovery_ns):
    # RST_N falls inside the write window of word 6, then rises the recovery time
    # before the edge of a read of word 7
    written, read = 6, 7
    cycles = reset_cycles() + [Cycle("write", written, power_up_word(written) ^ 0xFFFF), Cycle("read", read)]
    run = ResetRun(mode, mode.period_ns / 2, cycles, memory={row: power_up_word(row) for row in range(WORDS)},
                   interrupted=1, after_ns=after_ns, recovery_ns=recovery_ns)
    fall, _ = run.reset_pulse()
    kept = [row for row in range(WORDS) if row != written]
    cells = [f"v(xdut.xcolumn{column}.xcell{row}_q)" for column in range(BITS) for row in kept]
    lines = header(f"reset during a write, {mode.name} mode", run,
                   [f"v(xdut.wwl{written})", f"v(xdut.wwlb{written})"] + save_outputs() + cells)
    lines += transient(run) + bit_checks(run)

    # the reset must land inside the write window
    lines.append(f"meas tran wwl_at_reset find v(xdut.wwl{written}) at={ns(fall)}n")
    lines.append(f"meas tran wwlb_at_reset find v(xdut.wwlb{written}) at={ns(fall)}n")
    lines.append("let inside = (wwl_at_reset gt 0.8 * supply) * (wwlb_at_reset lt 0.2 * supply)")
    lines.append('echo "reset_inside_write = $&inside"')

    # every cell of the other words at the end of the run
    lines.append("let changed = 0")
    lines.append("let last = length(time) - 1")
    for row in kept:
        for column in range(BITS):
            node = f"v(xdut.xcolumn{column}.xcell{row}_q)[last]"
            if (power_up_word(row) >> column) & 1:
                lines.append(f"let changed = changed + ({node} lt 0.5 * supply)")
            else:
                lines.append(f"let changed = changed + ({node} gt 0.5 * supply)")
    lines.append('echo "cells_changed = $&changed"')
    lines += [".endc", ".end"]
    return lines


def energy_deck():
    word = 5
    reads = 4
    cycles = reset_cycles() + [Cycle("write", word, 0x0000), Cycle("idle")] + [Cycle("read", word)] * reads
    run = Run(FAST, FAST.period_ns / 2, cycles)
    lines = header("read energy", run, ["i(Vvdd)"] + save_outputs())
    lines += transient(run) + bit_checks(run)

    # supply charge over the read cycles, which end the run
    start = run.rise(len(cycles) - reads)
    lines.append(f"meas tran charge integ i(Vvdd) from={ns(start)}n to={ns(run.end_ns())}n")
    lines.append(f"let energy_pj = -charge * supply / {reads} * 1e12")
    lines.append('echo "read_pj = $&energy_pj"')
    lines += [".endc", ".end"]
    return lines


def main():
    root = Path(__file__).resolve().parent.parent
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "benches"
    decks = {
        "sim_fast": pattern_deck("whole array, fast mode",
                                 Run(FAST, 5.0, reset_cycles() + checkerboard_and_inverse(range(WORDS)))),
        "sim_eco": pattern_deck("whole array, economy mode",
                                Run(ECONOMY, 12.5, reset_cycles() + checkerboard_and_inverse(range(WORDS)))),
        "pattern_fast": pattern_deck("predecoder pattern, fast mode",
                                     Run(FAST, 5.0, reset_cycles() + checkerboard_and_inverse(PREDECODER_WORDS))),
        "pattern_eco": pattern_deck("predecoder pattern, economy mode",
                                    Run(ECONOMY, 12.5, reset_cycles() + checkerboard_and_inverse(PREDECODER_WORDS))),
        # shortest high time at 40 % duty
        "access_fast": access_deck("read access, fast mode", FAST, 4.0),
        "access_eco": access_deck("read access, economy mode", ECONOMY, 10.0),
        "standby": standby_deck(),
        "standby_write_high": write_high_deck(),
        "energy": energy_deck(),
        # reset recovery from the flow's timing: 1.0 ns, and 1.5 ns below 1.08 V
        "reset_fast": reset_write_deck(FAST, 5.0, 1.0),
        "reset_eco": reset_write_deck(ECONOMY, 10.0, 1.5),
    }
    for name, lines in decks.items():
        path = folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
