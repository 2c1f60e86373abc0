#!/usr/bin/env python3
"""Writes the trigger admission bench's trig and en sources: one trigger period per case."""

import argparse
from pathlib import Path

PERIOD_NS = 50.0
FIRST_TRIG_NS = 10.0
TRIG_WIDTH_NS = 5.0
EDGE_NS = 0.1
# en turns at this point of the gap, after the last window has cleared at every corner
GAP_NS = 25.0

# en rising or falling at these offsets from the trig edge, 50 ps apart within 300 ps of it
SWEEP_NS = ([-1.0, -0.5] + [round(-0.3 + 0.05 * step, 3) for step in range(13)]
            + [0.5, 1.0, 4.0])

# Step grid around every trig edge
# A source that feeds nothing puts a simulator breakpoint every GRID_NS from GRID_START_NS to
# GRID_END_NS after each edge. Every en corner of the sweep lies on the grid, so each window from
# its edge to its arming steps through the same time points whatever en does. Without the grid,
# en's own corners moved the steps of the ramps and with them the arming edge by up to 14 ps.
GRID_NS = 0.05
GRID_START_NS = -1.1
GRID_END_NS = 7.0


def cases():
    """(name, en level GAP_NS before the edge, en edges as (offset from the edge in ns, level)).

    A window's delay depends on whether the period before it opened one (the first window after
    idle differs by tens of ps), so every case that may open a window follows one that did: the
    rising sweep runs from early to late and the falling sweep from late to early."""
    found = [("reference", 1, [])] * 3
    for offset in SWEEP_NS:
        found.append((f"rise_{offset * 1000:+.0f}ps", 0, [(offset, 1)]))
    found += [("reference", 1, [])] * 2
    for offset in reversed(SWEEP_NS):
        found.append((f"fall_{offset * 1000:+.0f}ps", 1, [(offset, 0)]))
    found += [("reference", 1, [])] * 2
    # en drops and returns while a window is in flight, as the logic does at a frame start
    found.append(("flight_before_arming", 1, [(2.0, 0), (8.0, 1)]))
    found.append(("flight_in_gate", 1, [(10.0, 0), (14.0, 1)]))
    found.append(("reference", 1, []))
    # en returns with trig still high, long after its edge
    found.append(("rise_while_trig_high", 0, [(3.0, 1)]))
    found.append(("reference", 1, []))
    return found


def sources(found):
    """PWL points of trig and en, in ns, and the stop time."""
    trig = [(0.0, 0)]
    en = [(0.0, found[0][1])]
    level = found[0][1]
    for number, (_, start_level, edges) in enumerate(found):
        edge = FIRST_TRIG_NS + number * PERIOD_NS
        trig += [(edge - EDGE_NS / 2, 0), (edge + EDGE_NS / 2, 1),
                 (edge + TRIG_WIDTH_NS - EDGE_NS / 2, 1), (edge + TRIG_WIDTH_NS + EDGE_NS / 2, 0)]
        turns = [] if number == 0 else [(-GAP_NS, start_level)]
        for offset, new_level in turns + edges:
            if new_level == level:
                continue
            moment = edge + offset
            en += [(moment - EDGE_NS / 2, level), (moment + EDGE_NS / 2, new_level)]
            level = new_level
    stop = FIRST_TRIG_NS + len(found) * PERIOD_NS - GAP_NS - 1.0
    return trig, en, stop


def grid(found, pitch=GRID_NS):
    """Corners of the step grid: (time in ns, level), alternating, for every period."""
    count = round((GRID_END_NS - GRID_START_NS) / pitch)
    points = [(0.0, 0)]
    for number in range(len(found)):
        edge = FIRST_TRIG_NS + number * PERIOD_NS
        points += [(edge + GRID_START_NS + step * pitch, step % 2) for step in range(count + 1)]
    return points


def on_grid(moment, pitch=GRID_NS):
    """Whether a time in ns, relative to its trig edge, is a corner of the step grid."""
    steps = (moment - GRID_START_NS) / pitch
    return GRID_START_NS <= moment <= GRID_END_NS and abs(steps - round(steps)) < 1e-6


def pwl(points):
    return " ".join(f"{moment:.4f}n {'{vdd}' if level else 0}" for moment, level in points)


def source_lines(name, points):
    text = pwl(points).split()
    body = [" ".join(text[index:index + 8]) for index in range(0, len(text), 8)]
    return [f"v{name} {name}s 0 pwl("] + ["+ " + part for part in body] + ["+ )"]


def deck_lines(found, pitch=GRID_NS):
    trig, en, stop = sources(found)
    lines = ["* trigger admission stimulus, written by tools/admission_stimulus.py", "*"]
    for number, (name, _, _) in enumerate(found):
        lines.append(f"* period {number}: {name}")
    lines.append(f"* the deck's transient must run to {stop:.1f} ns")
    for name, points in (("trig", trig), ("en", en), ("grid", grid(found, pitch))):
        lines += source_lines(name, points)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/trigger_admission_stimulus.sp")
    parser.add_argument("--grid", type=float, default=GRID_NS, help="pitch of the step grid in ns")
    arguments = parser.parse_args()
    Path(arguments.out).write_text("\n".join(deck_lines(cases(), arguments.grid)) + "\n")


if __name__ == "__main__":
    main()
