#!/usr/bin/env python3
"""Wake-up time: from pd falling to the first gate edge within tolerance of 5.0 ns that later ones keep."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, column, crossings, read_table, value_at  # noqa: E402

TARGET_NS = 5.0
TOLERANCE_NS = 0.15


def window_delays(time, trig, cathode, vdd, vddh, after=0.0):
    """(trigger time, delay in ns) of each window after a moment: trig at vdd/2 to the cathode at vddh/2."""
    arms = crossings(time, cathode, vddh / 2)
    found = []
    for start in crossings(time, trig, vdd / 2):
        if start < after:
            continue
        edge = next((arm for arm in arms if start < arm < start + 15e-9), None)
        if edge is not None:
            found.append((start, (edge - start) * 1e9))
    return found


def wake_time_ns(delays, pd_fall):
    """The first window from which every later one is within tolerance, measured to its edge."""
    settled = None
    for start, delay in delays:
        if abs(delay - TARGET_NS) <= TOLERANCE_NS:
            settled = settled or (start, delay)
        else:
            settled = None
    if settled is None:
        return float("nan")
    return (settled[0] + settled[1] * 1e-9 - pd_fall) * 1e9


def worst_error_ps(delays):
    """The largest distance from 5.0 ns of any window, in ps, signed; no window is an error."""
    if not delays:
        raise WaveformError("no window after busy fell")
    worst = max((delay - TARGET_NS for _, delay in delays), key=abs)
    return worst * 1e3


def busy_at_requests(time, frame, busy, vdd):
    """Frame rises that found busy high; the logic drops those requests."""
    return [moment for moment in crossings(time, frame, vdd / 2) if value_at(time, busy, moment) > vdd / 2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, vddh = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"])
    try:
        table = read_table(folder / "wake.txt")
        time = column(table, "time")
        rises = crossings(time, column(table, "pd"), vdd / 2)
        falls = crossings(time, column(table, "pd"), vdd / 2, rising=False)
        if not rises or not falls:
            raise WaveformError("pd never rises and falls")
        frame = column(table, "frame")
        if not [moment for moment in crossings(time, frame, vdd / 2) if moment > falls[-1]]:
            raise WaveformError("no frame after pd falls")
        dropped = busy_at_requests(time, frame, column(table, "busy"), vdd)
        if dropped:
            raise WaveformError(f"busy is high when frame rises at {dropped[0] * 1e9:.1f} ns, the request is lost")
        delays = window_delays(time, column(table, "trig"), column(table, "cath7"), vdd, vddh, falls[-1])
        # every window admitted once busy has fallen after the wake-up
        released = [moment for moment in crossings(time, column(table, "busy"), vdd / 2, rising=False)
                    if moment > falls[-1]]
        if not released:
            raise WaveformError("busy never falls after pd falls")
        first_error = worst_error_ps(window_delays(time, column(table, "trig"), column(table, "cath7"),
                                                   vdd, vddh, released[0]))
        # pd closes a window in flight: 3 ns after pd rises the cathode is clamped and gate is low
        closed_cathode = value_at(time, column(table, "cath7"), rises[0] + 3e-9)
        closed_gate = value_at(time, column(table, "gate"), rises[0] + 3e-9)
    except WaveformError as error:
        print(f"Error: {error}")
        return 1
    print(f"cath7_after_pd_v = {closed_cathode:.6g}")
    print(f"gate_after_pd_v = {closed_gate:.6g}")
    print(f"windows_after_wake = {len(delays)}")
    if delays:
        print(f"last_delay_ns = {delays[-1][1]:.6g}")
    print(f"wake_ns = {wake_time_ns(delays, falls[-1]):.6g}")
    print(f"after_busy_error_ps = {first_error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
