"""Hold SNM from butterfly curves"""

import math
import os
import sys

import numpy as np

MIN_POINTS = 20


class MeasureError(Exception):
    pass


def check_curve(forced, read, name):
    forced = np.asarray(forced, dtype=float)
    read = np.asarray(read, dtype=float)
    if forced.ndim != 1 or forced.shape != read.shape:
        raise MeasureError(f"{name}: sweep and response differ in shape")
    if forced.size < MIN_POINTS:
        raise MeasureError(f"{name}: {forced.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(read))):
        raise MeasureError(f"{name}: NaN or infinite value")
    if np.any(np.diff(forced) <= 0):
        raise MeasureError(f"{name}: sweep axis is not strictly increasing")
    return forced, read


def lobe_squares(q_forced, qb_read, qb_forced, q_read):
    """Return the largest square sides (V) of the Q-low and the Q-high lobe.

    The first curve is QB against a forced Q, the second Q against a forced QB.
    Both are plotted in the (Q, QB) plane and rotated by 45 degrees, where the
    diagonal of the largest square in a lobe is the widest gap between them.
    """
    q_forced, qb_read = check_curve(q_forced, qb_read, "Q sweep")
    qb_forced, q_read = check_curve(qb_forced, q_read, "QB sweep")

    # rotate both curves into (u, w): u across the diagonal, w along it
    def rotate(x, y):
        u = (y - x) / math.sqrt(2.0)
        w = (x + y) / math.sqrt(2.0)
        order = np.argsort(u, kind="stable")
        u, w = u[order], w[order]
        if np.any(np.diff(u) <= 0):
            raise MeasureError("curve folds back across the diagonal")
        return u, w

    u_first, w_first = rotate(q_forced, qb_read)
    u_second, w_second = rotate(q_read, qb_forced)

    # compare on the shared range, at every breakpoint of either curve
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if high <= low:
        raise MeasureError("curves share no range across the diagonal")
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_first, w_first) - np.interp(grid, u_second, w_second)

    # find the three crossings: two stable points and the metastable one
    sign = np.sign(gap)
    nonzero = np.flatnonzero(sign != 0)
    if nonzero.size == 0:
        raise MeasureError("curves coincide")
    changes = nonzero[1:][sign[nonzero[1:]] != sign[nonzero[:-1]]]
    if changes.size != 3:
        raise MeasureError(f"curves cross {changes.size} times, 3 expected")

    # take the widest gap between neighbouring crossings
    sides = []
    for start, stop in ((changes[0], changes[1]), (changes[1], changes[2])):
        segment = np.abs(gap[start:stop])
        sides.append(float(segment.max()) / math.sqrt(2.0))

    # order the lobes by state: high u is above the diagonal, where Q is low
    q_high_lobe, q_low_lobe = sides
    return q_low_lobe, q_high_lobe


def hold_snm(q_forced, qb_read, qb_forced, q_read):
    """Return the hold SNM in volts, the side of the square in the smaller lobe."""
    return min(lobe_squares(q_forced, qb_read, qb_forced, q_read))


def read_curve(path):
    """Read one wrdata file: a header, then sweep, forced node and read node."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if len(header) != 3 or not header[0].endswith("sweep"):
        raise MeasureError(f"{path}: unexpected header {lines[0]!r}")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse {line!r}") from None
        if len(values) != 3:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, 3 expected")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(rows)
    return table[:, 1], table[:, 2]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        print(f"snm: reading butterfly curves in {folder}")
        q_forced, qb_read = read_curve(os.path.join(folder, "butterfly_q.dat"))
        qb_forced, q_read = read_curve(os.path.join(folder, "butterfly_qb.dat"))
        low, high = lobe_squares(q_forced, qb_read, qb_forced, q_read)
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm: lobe with Q low {low * 1e3:.1f} mV, lobe with Q high {high * 1e3:.1f} mV")
    print(f"snm_mv = {min(low, high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
