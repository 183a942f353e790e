"""Tests of the hold SNM measurement"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import snm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STEP = 0.001


def sweep(supply=1.0):
    count = int(round((supply + 0.1) / STEP)) + 1
    return -0.05 + STEP * np.arange(count)


def ramp_inverter(inputs, low, high, supply=1.0):
    """Ideal inverter: supply below low, 0 above high, a straight line between."""
    return supply * np.clip((high - inputs) / (high - low), 0.0, 1.0)


def tanh_inverter(inputs, trip, gain, supply=1.0):
    return supply / 2 * (1 - np.tanh(gain * (inputs - trip)))


def butterfly(first, second):
    """Curves of INV1 (QB from a forced Q) and INV2 (Q from a forced QB)."""
    axis = sweep()
    return axis, first(axis), axis, second(axis)


def write_curve(path, forced, read):
    with open(path, "w") as handle:
        handle.write(" v-sweep        v(xcell.a)     v(xcell.b)\n")
        for x, y in zip(forced, read):
            handle.write(f"{x:.7e} {x:.7e} {y:.7e}\n")


# Known squares

def test_equal_ramps_give_equal_lobes():
    # Both trips at 0.5 V with a 0.2 V wide ramp: each lobe is the square
    # from (0, 0.6) to (0.4, 1.0), so the side is 0.4 V.
    curves = butterfly(lambda q: ramp_inverter(q, 0.4, 0.6), lambda qb: ramp_inverter(qb, 0.4, 0.6))
    low, high = snm.lobe_squares(*curves)
    print(f"lobes {low:.6f} V and {high:.6f} V")
    assert low == pytest.approx(0.4, abs=1e-6)
    assert high == pytest.approx(0.4, abs=1e-6)


def test_low_trip_of_inv1_shrinks_the_q_low_lobe():
    # INV1 ramps from 0.3 to 0.5 V, INV2 from 0.4 to 0.6 V. By hand, the Q-low
    # square runs from (0, 0.6) to INV1's ramp at 1.9/6 V, and the Q-high
    # square from INV1's foot (0.5, 0) to INV2's ramp, 2.5/6 V.
    curves = butterfly(lambda q: ramp_inverter(q, 0.3, 0.5), lambda qb: ramp_inverter(qb, 0.4, 0.6))
    low, high = snm.lobe_squares(*curves)
    print(f"Q low {low:.6f} V, Q high {high:.6f} V")
    assert low == pytest.approx(1.9 / 6, abs=1e-6)
    assert high == pytest.approx(2.5 / 6, abs=1e-6)
    assert snm.hold_snm(*curves) == pytest.approx(1.9 / 6, abs=1e-6)


def test_low_trip_of_inv2_shrinks_the_q_high_lobe():
    curves = butterfly(lambda q: ramp_inverter(q, 0.4, 0.6), lambda qb: ramp_inverter(qb, 0.3, 0.5))
    low, high = snm.lobe_squares(*curves)
    print(f"Q low {low:.6f} V, Q high {high:.6f} V")
    assert low == pytest.approx(2.5 / 6, abs=1e-6)
    assert high == pytest.approx(1.9 / 6, abs=1e-6)
    assert snm.hold_snm(*curves) == pytest.approx(1.9 / 6, abs=1e-6)


def test_sharp_inverters_give_the_trip_rectangle():
    # Near-step inverters with trips at 0.35 V (INV1) and 0.55 V (INV2) leave
    # rectangles of 0.35 by 0.45 V and 0.65 by 0.55 V.
    curves = butterfly(
        lambda q: ramp_inverter(q, 0.349, 0.351), lambda qb: ramp_inverter(qb, 0.549, 0.551)
    )
    low, high = snm.lobe_squares(*curves)
    print(f"Q low {low:.6f} V, Q high {high:.6f} V")
    assert low == pytest.approx(0.35, abs=0.002)
    assert high == pytest.approx(0.55, abs=0.002)


def brute_force_q_low_square(first, second, supply=1.0):
    """Largest square with its lower-left corner on INV2 and upper-right on INV1."""
    best = 0.0
    for corner_qb in np.linspace(0.5, supply, 2001):
        corner_q = second(np.array([corner_qb]))[0]
        low, high = 0.0, supply
        for _ in range(60):
            side = (low + high) / 2
            if first(np.array([corner_q + side]))[0] > corner_qb + side:
                low = side
            else:
                high = side
        best = max(best, low)
    return best


def test_smooth_curves_match_a_direct_square_search():
    first = lambda q: tanh_inverter(q, 0.42, 8.0)
    second = lambda qb: tanh_inverter(qb, 0.5, 5.0)
    low, _ = snm.lobe_squares(*butterfly(first, second))
    expected = brute_force_q_low_square(first, second)
    print(f"rotated {low:.5f} V, direct {expected:.5f} V")
    assert low == pytest.approx(expected, abs=0.002)


def test_swapped_axes_change_the_answer():
    # Handing INV1's curve in as (QB, Q) mirrors it, which must not pass unnoticed.
    axis = sweep()
    first = ramp_inverter(axis, 0.3, 0.5)
    second = ramp_inverter(axis, 0.4, 0.6)
    right = snm.lobe_squares(axis, first, axis, second)
    try:
        wrong = snm.lobe_squares(first[::-1], axis[::-1], axis, second)
    except snm.MeasureError as error:
        print(f"rejected: {error}")
        return
    print(f"right {right}, swapped {wrong}")
    assert wrong != pytest.approx(right, abs=0.01)


# Inputs that must fail

def test_too_few_points_fail():
    axis = np.linspace(0, 1, 10)
    with pytest.raises(snm.MeasureError, match="points"):
        snm.lobe_squares(axis, ramp_inverter(axis, 0.4, 0.6), axis, ramp_inverter(axis, 0.4, 0.6))


def test_nan_fails():
    axis, first, axis2, second = butterfly(
        lambda q: ramp_inverter(q, 0.4, 0.6), lambda qb: ramp_inverter(qb, 0.4, 0.6)
    )
    first[300] = math.nan
    with pytest.raises(snm.MeasureError, match="NaN"):
        snm.lobe_squares(axis, first, axis2, second)


def test_non_monotonic_sweep_fails():
    axis, first, axis2, second = butterfly(
        lambda q: ramp_inverter(q, 0.4, 0.6), lambda qb: ramp_inverter(qb, 0.4, 0.6)
    )
    axis2 = axis2.copy()
    axis2[[200, 201]] = axis2[[201, 200]]
    with pytest.raises(snm.MeasureError, match="increasing"):
        snm.lobe_squares(axis, first, axis2, second)


def test_single_crossing_fails():
    # Inverters with a gain below one cross once: there is no latch.
    curves = butterfly(lambda q: ramp_inverter(q, -0.2, 1.2), lambda qb: ramp_inverter(qb, -0.2, 1.2))
    with pytest.raises(snm.MeasureError, match="cross 1 times"):
        snm.lobe_squares(*curves)


def test_missing_file_fails(tmp_path):
    with pytest.raises(snm.MeasureError, match="missing"):
        snm.read_curve(str(tmp_path / "butterfly_q.dat"))


def test_garbled_file_fails():
    with pytest.raises(snm.MeasureError, match="cannot parse"):
        snm.read_curve(os.path.join(CASES, "butterfly_garbled.dat"))


# Command line

def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "measure.snm"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def test_main_prints_the_smaller_lobe(tmp_path):
    axis = sweep()
    write_curve(tmp_path / "butterfly_q.dat", axis, ramp_inverter(axis, 0.3, 0.5))
    write_curve(tmp_path / "butterfly_qb.dat", axis, ramp_inverter(axis, 0.4, 0.6))
    result = run_main(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert f"snm_mv = {1.9 / 6 * 1e3:.2f}" in result.stdout


def test_main_without_second_curve_prints_no_figure(tmp_path):
    axis = sweep()
    write_curve(tmp_path / "butterfly_q.dat", axis, ramp_inverter(axis, 0.3, 0.5))
    result = run_main(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
