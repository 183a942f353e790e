"""Committed generated files against their generators, and the structure of the macro decks"""

import filecmp
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

GENERATORS = [
    ("scripts/gen_netlists.py", "spice", ["column_drawn.spice", "potbuf.spice"]),
    ("scripts/gen_benches.py", "benches",
     ["sim_fast.sp", "sim_eco.sp", "pattern_fast.sp", "pattern_eco.sp",
      "access_fast.sp", "access_eco.sp", "standby.sp", "energy.sp",
      "standby_write_high.sp", "reset_fast.sp", "reset_eco.sp"]),
]


@pytest.mark.parametrize("script, folder, names", GENERATORS, ids=[g[0] for g in GENERATORS])
def test_generator_reproduces_committed_files(script, folder, names, tmp_path):
    print(f"running {script} into {tmp_path}")
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True)
    for name in names:
        print(f"comparing {folder}/{name}")
        assert filecmp.cmp(tmp_path / name, ROOT / folder / name, shallow=False), f"{folder}/{name} differs from {script}"


# Structure of the macro decks

RESET_DECKS = {"reset_fast.sp": 1.0, "reset_eco.sp": 1.5}
MACRO_DECKS = [name for name in GENERATORS[1][2] if name not in RESET_DECKS]


def pwl_points(deck, source):
    """Time (ns) and level (True at the supply) of each point of a source's PWL in a deck."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{source} "))
    text = ""
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    fields = re.search(r"PWL\((.*)\)", text).group(1).split()
    return [(float(fields[i].rstrip("n")), fields[i + 1] != "0") for i in range(0, len(fields), 2)]


def rising_edges(points):
    return [time for (time, level), (_, before) in zip(points[1:], points) if level and not before]


@pytest.mark.parametrize("name", MACRO_DECKS)
def test_macro_deck_clocks_reset_once(name):
    deck = (ROOT / "benches" / name).read_text()
    release = rising_edges(pwl_points(deck, "Vsrc_rst_n"))
    clock = rising_edges(pwl_points(deck, "Vsrc_clk"))
    print(f"{name}: RST_N released at {release} ns, first clock edges {clock[:3]} ns")
    assert len(release) == 1
    assert len([time for time in clock if time < release[0]]) == 1


def test_energy_window_covers_the_last_four_cycles():
    deck = (ROOT / "benches" / "energy.sp").read_text()
    end = float(re.search(r"^tran \S+ (\S+)n", deck, re.M).group(1))
    start, stop = (float(value) for value in
                   re.search(r"^meas tran charge integ i\(Vvdd\) from=(\S+)n to=(\S+)n", deck, re.M).groups())
    reads = [float(time) for time in re.findall(r"^meas tran r\d+b0 find v\(Q0\) at=(\S+)n", deck, re.M)]
    print(f"energy: charge from {start} to {stop} ns, run ends at {end} ns, reads checked at {reads} ns")
    assert stop == end
    assert stop - start == pytest.approx(4 * 10.0)
    assert len(reads) == 4 and all(start < time < stop for time in reads)


def falling_edges(points):
    return [time for (time, level), (_, before) in zip(points[1:], points) if before and not level]


@pytest.mark.parametrize("name, recovery_ns", RESET_DECKS.items())
def test_reset_deck_interrupts_a_write_and_recovers_before_a_read(name, recovery_ns):
    deck = (ROOT / "benches" / name).read_text()
    reset = pwl_points(deck, "Vsrc_rst_n")
    clock = rising_edges(pwl_points(deck, "Vsrc_clk"))
    write = falling_edges(pwl_points(deck, "Vsrc_wen"))
    release = rising_edges(reset)
    fall = falling_edges(reset)
    print(f"{name}: RST_N falls at {fall} ns and rises at {release} ns, clock edges {clock} ns, WEN falls at {write} ns")
    assert len(fall) == 1 and len(release) == 2 and len(write) == 1

    # the write's clock edge comes before the fall, and the next edge comes the recovery time after the rise
    edge = max(time for time in clock if time < fall[0])
    assert write[0] < edge
    later = min(time for time in clock if time > release[1])
    assert later - release[1] == pytest.approx(recovery_ns)
    assert fall[0] < release[1] < later

