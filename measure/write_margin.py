"""Write margin from a word-line level search"""

import os
import sys

LOG_NAME = "write_trials.log"
VALUES = (0, 1)


class MeasureError(Exception):
    pass


def parse_log(text):
    """Return the supply (V) and the trials as (value, level in V, wrote) tuples.

    The log holds one line "supply V", then one line "trial VALUE LEVEL WROTE"
    for each transient, where WROTE is 0 or 1.
    """
    supply = None
    trials = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "supply" and len(fields) == 2 and supply is None:
                supply = float(fields[1])
                continue
            if fields[0] == "trial" and len(fields) == 4:
                value = int(fields[1])
                level = float(fields[2])
                wrote = int(fields[3])
                if value in VALUES and wrote in (0, 1) and level == level:
                    trials.append((value, level, bool(wrote)))
                    continue
        except ValueError:
            pass
        raise MeasureError(f"line {number}: cannot parse {line!r}")
    if supply is None or not supply > 0:
        raise MeasureError("no supply line")
    return supply, trials


def lowest_writing_level(trials, value):
    """Return the lowest level that wrote the value, after checking the search."""
    wrote = [level for written_value, level, done in trials if written_value == value and done]
    failed = [level for written_value, level, done in trials if written_value == value and not done]
    if not wrote:
        raise MeasureError(f"value {value}: no trial wrote")
    if not failed:
        raise MeasureError(f"value {value}: no trial failed, so the search has no lower bound")
    if max(failed) >= min(wrote):
        raise MeasureError(
            f"value {value}: level {max(failed):.4f} V failed above {min(wrote):.4f} V, which wrote"
        )
    return min(wrote)


def search_bracket(trials, value):
    """Return the gap (V) between the lowest level that wrote the value and the highest that failed."""
    lowest = lowest_writing_level(trials, value)
    return lowest - max(level for written_value, level, done in trials if written_value == value and not done)


def write_margins(supply, trials):
    """Return the margin (V) of each value: supply less the lowest writing level."""
    return {value: supply - lowest_writing_level(trials, value) for value in VALUES}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("write_margin: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = os.path.join(folder, LOG_NAME)
    try:
        print(f"write_margin: reading {path}")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: missing")
        with open(path) as handle:
            supply, trials = parse_log(handle.read())
        margins = write_margins(supply, trials)
    except MeasureError as error:
        print(f"write_margin: {error}", file=sys.stderr)
        return 1
    for value, margin in margins.items():
        bracket = search_bracket(trials, value)
        print(f"write_margin: writing {value} at {supply:.3f} V, margin at least {margin * 1e3:.1f} mV "
              f"(search bracket {bracket * 1e3:.1f} mV)")
    print(f"margin_mv = {min(margins.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
