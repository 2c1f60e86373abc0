#!/usr/bin/env python3
"""Time points and code of each trial of the trim search, from the table the trim bench writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from column_check import figures as read_figures  # noqa: E402
from waveform import WaveformError, column, crossings, read_table  # noqa: E402

TRIALS = 6
# the six code bits settle through their own buffers, a few ps apart
MERGE_S = 2e-9
# the code takes its searched value one clock before busy falls
END_GUARD_S = 15e-9
# the measured window stores a hit on pixels 0 to 6 and leaves pixel 7 empty
WINDOW_EDGE_BITS = [1, 1, 1, 1, 1, 1, 1, 0]


def decode(table, vdd):
    bits = [column(table, f"code{index}") for index in range(6)]
    return [sum((1 << index) for index, bit in enumerate(row) if bit > vdd / 2) for row in zip(*bits)]


def trials(time, cal, busy, code, vdd):
    """[(start, end, code, points)] for each trial, from cal rising to busy falling at the end."""
    starts = crossings(time, cal, vdd / 2)
    if not starts:
        raise WaveformError("cal never rises")
    start = starts[0]
    ends = [moment for moment in crossings(time, busy, vdd / 2, rising=False) if moment > start]
    if not ends:
        raise WaveformError("busy never falls after cal, the search did not end")
    end = ends[0]

    bounds = [start]
    for index in range(1, len(time)):
        moment = time[index]
        if moment <= start or moment >= end - END_GUARD_S or code[index] == code[index - 1]:
            continue
        if moment - bounds[-1] > MERGE_S:
            bounds.append(moment)
    bounds.append(end)
    if len(bounds) - 1 != TRIALS:
        raise WaveformError(f"{len(bounds) - 1} trials between cal and the end of the search, not {TRIALS}")

    found = []
    for first, last in zip(bounds, bounds[1:]):
        points = sum(1 for moment in time if first <= moment < last)
        middle = next(index for index, moment in enumerate(time) if moment >= (first + last) / 2)
        found.append((first, last, code[middle], points))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = read_table(folder / "trim.txt")
        time = column(table, "time")
        found = trials(time, column(table, "cal"), column(table, "busy"), decode(table, vdd), vdd)
        read = read_figures(read_table(folder / "read.txt"), WINDOW_EDGE_BITS, vdd)
    except WaveformError as error:
        print(f"Error: {error}")
        return 1
    for number, (first, last, code, points) in enumerate(found, start=1):
        print(f"trial{number}_code = {code}")
        print(f"trial{number}_points = {points}")
        print(f"trial{number}_ns = {(last - first) * 1e9:.6g}")
    print(f"search_points = {sum(points for *_, points in found)}")
    print(f"worst_trial_points = {max(points for *_, points in found)}")
    print(f"time_points = {len(time)}")
    print(f"window_edge_errors = {read['errors']}")
    print(f"window_edge_margin_mv = {read['bl_margin_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
