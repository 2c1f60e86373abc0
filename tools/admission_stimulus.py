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


def pwl(points):
    return " ".join(f"{moment:.4f}n {'{vdd}' if level else 0}" for moment, level in points)


def deck_lines(found):
    trig, en, stop = sources(found)
    lines = ["* trigger admission stimulus, written by tools/admission_stimulus.py", "*"]
    for number, (name, _, _) in enumerate(found):
        lines.append(f"* period {number}: {name}")
    lines.append(f"* the deck's transient must run to {stop:.1f} ns")
    for name, points in (("trig", trig), ("en", en)):
        text = pwl(points).split()
        body = [" ".join(text[index:index + 8]) for index in range(0, len(text), 8)]
        lines.append(f"v{name} {name}s 0 pwl(")
        lines += ["+ " + part for part in body]
        lines.append("+ )")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/trigger_admission_stimulus.sp")
    arguments = parser.parse_args()
    Path(arguments.out).write_text("\n".join(deck_lines(cases())) + "\n")


if __name__ == "__main__":
    main()
