#!/usr/bin/env python3
"""Output settling at the search's decisions"""

import argparse
import math
import sys
from pathlib import Path


class SettleError(Exception):
    pass


# Wander of a 1 us average of VOUT in the settled loop at a fixed code, below which two moves carry
# no settling shape. A settled run at ss_cold moved by up to 1.35 mV between averages 8 us apart
# (top note, settling measure), so a settled output can still fail here; the bound is not raised.
RESOLUTION = 1e-3


def distance(first, second, third):
    """Distance of the last of three equally spaced averages from the value that they approach.

    A first-order settling v(t) = v_end + A exp(-t / tau) moves by d1 and then d2 = r d1 with
    r = exp(-spacing / tau), so the last average lies d2 r / (1 - r) from v_end (Aitken's
    extrapolation). Moves within the wander of the averages carry no such shape, and the larger
    of them is the distance. A reversal (r < 0) is ringing about the end value, which the last
    move bounds. A larger move that does not shrink (r >= 1) never settles.
    """
    for value in (first, second, third):
        if not math.isfinite(value):
            raise SettleError(f"average {value} is not a number")
    move_first, move_second = second - first, third - second
    if max(abs(move_first), abs(move_second)) <= RESOLUTION:
        return max(abs(move_first), abs(move_second))
    ratio = move_second / move_first if move_first else math.inf
    if ratio >= 1:
        raise SettleError(f"the output moved by {1e3 * move_first:.3f} mV and then {1e3 * move_second:.3f} mV, "
                          "so it is not settling")
    if ratio < 0:
        return abs(move_second)
    return abs(move_second) * ratio / (1 - ratio)


def read_points(text):
    """[(label, time, (v1, v2, v3))] from a run's header line 'settle' and its lines 'settle LABEL TIME V1 V2 V3'."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "settle":
        raise SettleError("the results do not begin with their header line 'settle'")
    points = []
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        if words[0] != "settle" or len(words) != 6:
            raise SettleError(f"garbled line '{line}'")
        try:
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise SettleError(f"garbled line '{line}'") from None
        points.append((words[1], numbers[0], tuple(numbers[1:])))
    if not points:
        raise SettleError("no settling points")
    return points


def judge(path, figure, count):
    """Print each point's distance in mV and the worst as FIGURE, and return the worst."""
    file = Path(path)
    if not file.is_file():
        raise SettleError(f"{path} does not exist")
    points = read_points(file.read_text())
    if len(points) != count:
        raise SettleError(f"{len(points)} settling points in {path}, {count} expected")
    worst = 0.0
    for label, time, averages in points:
        millivolts = 1e3 * distance(*averages)
        print(f"settle: {label} at {1e6 * time:.2f} us, {millivolts:.3f} mV from its end value")
        worst = max(worst, millivolts)
    print(f"{figure} = {worst:.4f}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results")
    parser.add_argument("--figure", required=True)
    parser.add_argument("--count", type=int, required=True, help="settling points that the run must leave")
    arguments = parser.parse_args(argv)
    try:
        judge(arguments.results, arguments.figure, arguments.count)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
