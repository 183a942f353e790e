#!/usr/bin/env python3
"""Real-number model fit"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

MODES = ("fast", "eco")

# Gate oxide of the kit's low-voltage devices (toxo, epsroxo and lov of the PSP model cards)
EPSILON_0 = 8.854e-12
OXIDE_F_PER_UM2 = {
    "sg13_lv_nmos": 3.9 * EPSILON_0 / 2.2404e-9 * 1e-12,
    "sg13_lv_pmos": 3.9 * EPSILON_0 / 1.9704e-9 * 1e-12,
}
OVERLAP_UM = {"sg13_lv_nmos": 2.9423e-2, "sg13_lv_pmos": 2.5254e-2}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FitError(Exception):
    pass


# Waveforms

def read_waves(path, names):
    """Read an ngspice wrdata file (one time column, named vectors) and return the named columns."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise FitError(f"{path}: too few lines")
    header = [normal_name(name) for name in lines[0]]
    if header[0] != "time":
        raise FitError(f"{path}: first column is {lines[0][0]!r}, not time")
    if any(len(row) != len(header) for row in lines[1:]):
        raise FitError(f"{path}: rows do not match the {len(header)} names of the header")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: cannot parse a value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise FitError(f"{path}: time runs backwards")
    waves = {"time": time}
    for name in names:
        key = normal_name(name)
        if key not in header:
            raise FitError(f"{path}: no column {name}")
        waves[key] = table[:, header.index(key)]
    return waves


def normal_name(name):
    name = name.lower()
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    if match and name.startswith("v("):
        return match.group(1)
    return name


def crossing(time, values, level, edge, after=None, before=None):
    """Time of the first crossing of level in the direction edge ('rise' or 'fall') after a time."""
    if edge not in ("rise", "fall"):
        raise FitError(f"unknown edge {edge!r}")
    start = time[0] if after is None else after
    stop = time[-1] if before is None else before
    above = values > level
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in steps:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        moment = t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment > stop:
            break
        if moment >= start:
            return float(moment)
    raise FitError(f"no {edge} through {level:.4g} between {start:.4g} s and {stop:.4g} s")


def level_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise FitError(f"{moment:.4g} s lies outside the run")
    return float(np.interp(moment, time, values))


def integral(time, values, start, stop):
    """Integral of values from start to stop, trapezoidal, with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise FitError(f"window {start:.4g} to {stop:.4g} s does not lie inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


# Block fits

def supply_of(waves):
    supply = float(np.median(waves["vdd"]))
    if not 0.5 < supply < 2.0:
        raise FitError(f"supply {supply:.3f} V is not a supply of this macro")
    return supply


def fit_sequencer(waves, plan):
    """CLK to RWL_EN and to the selected RWL, DONE to STROBE and the write window, in s."""
    time = waves["time"]
    half = supply_of(waves) / 2
    clock_write = crossing(time, waves["clk"], half, "rise", after=plan["t_write"] - 0.5e-9)
    clock_read = crossing(time, waves["clk"], half, "rise", after=plan["t_read"] - 0.5e-9)
    wwl_on = crossing(time, waves["wwl15"], half, "rise", after=clock_write)
    wwl_off = crossing(time, waves["wwl15"], half, "fall", after=wwl_on)
    wwlb_off = crossing(time, waves["wwlb15"], half, "fall", after=clock_write)
    wwlb_on = crossing(time, waves["wwlb15"], half, "rise", after=wwlb_off)
    if not wwl_off < clock_read:
        raise FitError("the write window did not close before the read clock")
    rwl_enable = crossing(time, waves["rwl_en"], half, "rise", after=clock_read)
    word_line = crossing(time, waves["rwl15"], half, "rise", after=clock_read)
    done = crossing(time, waves["done"], half, "rise", after=clock_read)
    if not word_line < done:
        raise FitError("DONE rose before the read word line, so the deck's DONE is too early")
    strobe = crossing(time, waves["strobe"], half, "rise", after=done)
    strobe_end = crossing(time, waves["strobe"], half, "fall", after=strobe)
    return {
        "t_clk_rwl_en": rwl_enable - clock_read,
        "t_clk_rwl": word_line - clock_read,
        "t_done_strobe": strobe - done,
        "t_strobe_width": strobe_end - strobe,
        "t_clk_wwl": wwl_on - clock_write,
        "t_wwl_window": wwl_off - wwl_on,
        "t_cut_lead": wwl_on - wwlb_off,
        "t_cut_lag": wwlb_on - wwl_off,
    }


def mean_between(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def settled_current(time, current, start, stop, limit=0.05):
    """Mean current over a window in which it is settled within limit of its mean."""
    mean = mean_between(time, current, start, stop)
    inside = (time >= start) & (time <= stop)
    spread = np.max(np.abs(current[inside] - mean)) if np.any(inside) else 0.0
    if spread > limit * abs(mean) + 1e-9:
        raise FitError(f"the current is not settled between {start:.4g} and {stop:.4g} s")
    return mean


def fit_column(waves, plan):
    """Cell current, effective bitline capacitance, sense trip and STROBE to Q of one column, in SI units.

    The cell current is taken in DC, with the precharge holding the bitline and the word line
    on, less the current with the word line off. The capacitance is the one that this current
    discharges through the read swing, from the word line at half supply to the sense trip,
    in the time that the column took, so it carries the half-keeper and the word-line edge.
    """
    time = waves["time"]
    supply = supply_of(waves)
    half = supply / 2

    # read of 0: word line to the sense stage's output at half supply
    rwl_zero = crossing(time, waves["rwl15"], half, "rise", after=plan["t_read_zero"])
    trip = crossing(time, waves["sb"], half, "rise", after=rwl_zero, before=plan["t_read_one"])
    precharged = level_at(time, waves["bl"], rwl_zero)
    trip_level = level_at(time, waves["bl"], trip)
    strobe_zero = crossing(time, waves["strobe"], half, "rise", after=rwl_zero)
    if not trip < strobe_zero:
        raise FitError("the deck's STROBE came before the sense trip")
    q_fall = crossing(time, waves["q"], half, "fall", after=strobe_zero, before=plan["t_read_one"])

    # read of 1
    rwl_one = crossing(time, waves["rwl0"], half, "rise", after=plan["t_read_one"])
    strobe_one = crossing(time, waves["strobe"], half, "rise", after=rwl_one)
    q_rise = crossing(time, waves["q"], half, "rise", after=strobe_one, before=plan["t_current"])

    # cell current with the bitline held at its precharged level
    start, stop = plan["t_current_off"] - 0.5e-9, plan["t_current_off"] - 0.05e-9
    if level_at(time, waves["rwl15"], start) < 0.99 * supply:
        raise FitError("the word line was not fully on while the cell current was taken")
    idle = mean_between(time, waves["i_vss"], plan["t_current_on"] - 0.3e-9, plan["t_current_on"] - 0.05e-9)
    reading = settled_current(time, waves["i_vss"], start, stop)
    if level_at(time, waves["bl"], stop) < 0.9 * supply:
        raise FitError("the precharge did not hold the bitline while the cell current was taken")
    cell_current = reading - idle
    swing = precharged - trip_level
    if not (cell_current > 0 and swing > 0):
        raise FitError(f"cell current {cell_current:.3g} A and swing {swing:.3g} V must be positive")

    return {
        "vdd": supply,
        "v_pre": precharged,
        "v_trip": trip_level,
        "i_cell": cell_current,
        "c_bl": cell_current * (trip - rwl_zero) / swing,
        "t_bl": trip - rwl_zero,
        "t_strobe_q_fall": q_fall - strobe_zero,
        "t_strobe_q_rise": q_rise - strobe_one,
    }


def fit_replica(waves, plan):
    time = waves["time"]
    half = supply_of(waves) / 2
    enable = crossing(time, waves["rwl_en"], half, "rise", after=plan["t_enable"] - 0.5e-9)
    done = crossing(time, waves["done"], half, "rise", after=enable)
    return {"t_replica": done - enable}


def fit_cell_write(waves, plan):
    """Word line at half supply to the cell's QB crossing half supply, for a 1 and a 0."""
    time = waves["time"]
    half = supply_of(waves) / 2
    times = {}
    for value, start, node, edge in (("one", plan["t_write_one"], "qb_one", "fall"),
                                     ("zero", plan["t_write_zero"], "qb_zero", "rise")):
        word_line = crossing(time, waves[f"wwl_{value}"], half, "rise", after=start)
        flipped = crossing(time, waves[node], half, edge, after=word_line)
        times[value] = flipped - word_line
    return {"t_write": max(times.values()), "t_write_one": times["one"], "t_write_zero": times["zero"]}


def fit_reference(waves, plan):
    """Access of the reads of 0 and of 1 (CLK to Q at half supply) and word line to sense trip, in s."""
    time = waves["time"]
    supply = supply_of(waves)
    half = supply / 2
    clock_zero = crossing(time, waves["clk"], half, "rise", after=plan["t_read_zero"] - 0.5e-9)
    word_line = crossing(time, waves["rwl15"], half, "rise", after=clock_zero)
    trip = crossing(time, waves["sb"], half, "rise", after=word_line, before=plan["t_read_one"])
    q_fall = crossing(time, waves["q"], half, "fall", after=clock_zero, before=plan["t_read_one"])
    clock_one = crossing(time, waves["clk"], half, "rise", after=plan["t_read_one"] - 0.5e-9)
    q_rise = crossing(time, waves["q"], half, "rise", after=clock_one)
    if level_at(time, waves["q"], plan["t_read_one"] - 0.3e-9) > 0.2 * supply:
        raise FitError("the reference read its 0 wrong")
    if level_at(time, waves["q"], time[-1]) < 0.8 * supply:
        raise FitError("the reference read its 1 wrong")
    return {"access_zero": q_fall - clock_zero, "access_one": q_rise - clock_one,
            "access": max(q_fall - clock_zero, q_rise - clock_one), "bitline": trip - word_line}


def relative_sigma(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.size < 8:
        raise FitError(f"{currents.size} mismatch samples are too few for a sigma")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise FitError("a cell current sample is not a positive number")
    return float(np.std(currents, ddof=1) / np.mean(currents))


def read_cells(path, count):
    """Lines 'cell N current A qb V supply V' of the mismatch deck, as (current, qb, supply) by cell."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no cell file")
    cells = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8 or fields[0] != "cell" or fields[2::2] != ["current", "qb", "supply"]:
            raise FitError(f"{path}: cannot parse {line!r}")
        try:
            cells[int(fields[1])] = (float(fields[3]), float(fields[5]), float(fields[7]))
        except ValueError:
            raise FitError(f"{path}: cannot parse {line!r}") from None
    if sorted(cells) != list(range(count)):
        raise FitError(f"{path}: expected cells 0 to {count - 1}, found {len(cells)}")
    return [cells[index] for index in range(count)]


# Gate loads

def read_ports(path, ports):
    """Switched charge of each gate port, from lines 'port CELL PORT RISE FALL SUPPLY', as capacitance (F).

    The charge of the rising and of the falling edge must agree within 20 %, or the port did not
    return to its first state and the figure is not a load.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no port file")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6 or fields[0] != "port":
            raise FitError(f"{path}: cannot parse {line!r}")
        try:
            rise, fall, supply = (abs(float(value)) for value in fields[3:])
        except ValueError:
            raise FitError(f"{path}: cannot parse {line!r}") from None
        if not (supply > 0 and rise > 0 and fall > 0) or abs(rise - fall) > 0.2 * max(rise, fall):
            raise FitError(f"{path}: {fields[1]} {fields[2]} switched {rise:.3g} C up and {fall:.3g} C down")
        found[(fields[1], fields[2])] = (rise + fall) / 2 / supply
    missing = [f"{cell} {port}" for cell, port in ports if (cell, port) not in found]
    if missing:
        raise FitError(f"{path}: no charge for " + ", ".join(missing))
    return found



def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnum]?)", text.strip().lower())
    if not match:
        raise FitError(f"cannot read the number {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SCALE[match.group(2)]
    return float(match.group(1)) * scale


def subcircuit_lines(netlist_text, name):
    """Fields of every line of one subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    inside = False
    lines = []
    for line in joined.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == name
            continue
        if keyword.startswith(".ends"):
            if inside:
                return lines
            continue
        if inside:
            lines.append(fields)
    raise FitError(f"no subcircuit {name} in the netlist")


def subcircuit_devices(netlist_text, name):
    """Kit MOS devices of one subcircuit as (gate node, model, w, l, m), sizes in m."""
    devices = []
    for fields in subcircuit_lines(netlist_text, name):
        if fields[0].lower().startswith("x") and len(fields) > 5 and fields[5] in OXIDE_F_PER_UM2:
            values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            devices.append((fields[2], fields[5], spice_number(values["w"]), spice_number(values["l"]),
                            spice_number(values.get("m", "1"))))
    return devices


def net_capacitance(netlist_text, name, net):
    """Sum (F) of the capacitors on net inside one subcircuit, as an extraction writes them."""
    total = 0.0
    found = False
    for fields in subcircuit_lines(netlist_text, name):
        if fields[0].lower().startswith("c") and len(fields) >= 4:
            if net.lower() in (fields[1].lower(), fields[2].lower()):
                total += spice_number(fields[3])
                found = True
    if not found:
        raise FitError(f"no capacitor on {net} in {name}; is it the extracted netlist?")
    return total


def gate_load(netlist_text, cell, port):
    """Estimated capacitance (F) on port of cell: oxide area plus both overlaps of every gate on it."""
    total = 0.0
    found = False
    for gate, model, width, length, multiplier in subcircuit_devices(netlist_text, cell):
        if gate.lower() != port.lower():
            continue
        found = True
        width_um, length_um = width * 1e6, length * 1e6
        oxide = OXIDE_F_PER_UM2[model]
        total += multiplier * oxide * width_um * (length_um + 2 * OVERLAP_UM[model])
    if not found:
        raise FitError(f"no gate on {port} in {cell}")
    return total


# Parameter file

MODEL_PARAMETERS = [
    # name in the model, key in the fit, scale to the model's unit
    ("VDD", "vdd", 1.0),
    ("T_CLK_RWL_EN_NS", "t_clk_rwl_en", 1e9),
    ("T_CLK_RWL_NS", "t_clk_rwl", 1e9),
    ("C_BL_FF", "c_bl", 1e15),
    ("I_CELL_UA", "i_cell", 1e6),
    ("I_CELL_SIGMA", "i_cell_sigma", 1.0),
    ("V_PRE", "v_pre", 1.0),
    ("V_TRIP", "v_trip", 1.0),
    ("T_REPLICA_NS", "t_replica", 1e9),
    ("T_DONE_STROBE_NS", "t_done_strobe", 1e9),
    ("T_STROBE_Q_FALL_NS", "t_strobe_q_fall", 1e9),
    ("T_STROBE_Q_RISE_NS", "t_strobe_q_rise", 1e9),
    ("T_CLK_WWL_NS", "t_clk_wwl", 1e9),
    ("T_WWL_WINDOW_NS", "t_wwl_window", 1e9),
    ("T_WRITE_NS", "t_write", 1e9),
]


def mode_parameters(fits, table=MODEL_PARAMETERS, error=FitError):
    """Parameters of both modes in a model's units, from the fits of each mode's blocks."""
    parameters = {}
    for mode in MODES:
        merged = {}
        for block in fits[mode].values():
            merged.update(block)
        for name, key, scale in table:
            if key not in merged:
                raise error(f"{mode} mode: no fitted {key}")
            value = merged[key] * scale
            if not math.isfinite(value) or value <= 0:
                raise error(f"{mode} mode: {key} is {value}")
            parameters[f"{name}_{mode.upper()}"] = value
    return parameters


def model_parameters(fits):
    return mode_parameters(fits)


def write_define_file(parameters, path, title, generator, macro):
    """The parameters as one macro of overrides, under a title and the name of its generator."""
    names = sorted(parameters)
    lines = [f"// {title}",
             f"// Generated by {generator}.",
             "",
             f"`define {macro} \\"]
    for index, name in enumerate(names):
        tail = ", \\" if index < len(names) - 1 else ""
        lines.append(f"  .{name}({parameters[name]:.6g}){tail}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_parameter_file(parameters, path, corner):
    """The parameters as one macro of overrides for potbuf_model."""
    write_define_file(parameters, path, f"potbuf model parameters, {corner} corner",
                      "scripts/model_fit.py from the block decks of one model bench run",
                      "POTBUF_MODEL_PARAMETERS")


def main():
    if len(sys.argv) != 2:
        print("usage: model_fit.py RUN_FOLDER (with fits.json from scripts/model_bench.py)")
        return 2
    folder = Path(sys.argv[1])
    fits = json.loads((folder / "fits.json").read_text())
    parameters = model_parameters(fits)
    write_parameter_file(parameters, folder / "model_params.svh", fits.get("corner", "unknown"))
    for name in sorted(parameters):
        print(f"{name} {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
