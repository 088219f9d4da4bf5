#!/usr/bin/env python3
"""Load currents across supply steps"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table  # noqa: E402

# An edge is where vdd moves faster than this. The 100 ns edges of the step bench move at 4 to 6 V/us.
EDGE_SLEW = 1e6
BAND = 0.02
FINAL_SPAN = 0.2e-6
BEFORE_SPAN = 0.5e-6


def edges(times, supply):
    """Start times of the supply's edges, each a run of points slewing faster than EDGE_SLEW."""
    starts, inside = [], False
    for index in range(1, len(times)):
        span = times[index] - times[index - 1]
        if span <= 0:
            raise MeasureError(f"time does not rise at {times[index]:.4g} s")
        fast = abs(supply[index] - supply[index - 1]) / span > EDGE_SLEW
        if fast and not inside:
            starts.append(times[index - 1])
        inside = fast
    return starts


def mean_over(times, values, start, end):
    points = [value for time, value in zip(times, values) if start <= time < end]
    if not points:
        raise MeasureError(f"no point between {start:.4g} and {end:.4g} s")
    return sum(points) / len(points)


def recovery(times, current, start, end, band=BAND):
    """(time to stay within band of the final value after start, final value) of one segment.

    The final value is the mean over the segment's last FINAL_SPAN. A current still outside the band in that
    span reads as the whole segment.
    """
    if end - start <= 2 * FINAL_SPAN:
        raise MeasureError(f"the segment from {start:.4g} s is shorter than {2 * FINAL_SPAN:.2g} s")
    final = mean_over(times, current, end - FINAL_SPAN, end)
    if final <= 0:
        raise MeasureError("a final current is zero")
    outside = [time for time, value in zip(times, current) if start <= time < end and abs(value - final) > band * final]
    if not outside:
        return 0.0, final
    if max(outside) >= end - FINAL_SPAN:
        return end - start, final
    return max(outside) - start, final


def steps(path):
    """Per load: (name, highest and lowest share of its value before the first edge, recovery after each edge)."""
    names, columns = read_table(path)
    table = dict(zip(names, columns))
    if names[0] != "time" or "vdd" not in table:
        raise MeasureError(f"{path} needs a time column and a vdd column")
    loads = [name for name in names if name.startswith("iload")]
    if not loads:
        raise MeasureError(f"{path} has no iload column")
    times = table["time"]
    starts = edges(times, table["vdd"])
    if not starts:
        raise MeasureError("vdd has no edge")
    first = starts[0]
    if first - times[0] < BEFORE_SPAN:
        raise MeasureError("the record before the first edge is too short")
    ends = starts[1:] + [times[-1]]
    results = []
    for name in loads:
        current = [abs(value) for value in table[name]]
        before = mean_over(times, current, first - BEFORE_SPAN, first)
        if before <= 0:
            raise MeasureError(f"{name} is zero before the first edge")
        after = [value for time, value in zip(times, current) if time >= first]
        high, low = max(after) / before, min(after) / before
        settle = [recovery(times, current, start, end)[0] for start, end in zip(starts, ends)]
        results.append((name, high, low, settle))
    return starts, results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", help="wrdata table with time, vdd and the iload columns")
    args = parser.parse_args()
    try:
        starts, results = steps(args.path)
    except (MeasureError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print(f"supply: {len(starts)} edges at " + ", ".join(f"{start * 1e6:.3f}" for start in starts) + " us")
    for name, high, low, settle in results:
        print(f"supply: {name}")
        print(f"step_high_pct = {high * 100:.3f}")
        print(f"step_low_pct = {low * 100:.3f}")
        for value in settle:
            print(f"step_settle_us = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
