#!/usr/bin/env python3
"""End of capture from the window_end bench: the level each late hit leaves in its memory."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, column, crossings, read_table, value_at  # noqa: E402

PIXELS = (4, 5, 6, 7)
# memory and bitline of a read: the pixel's 72 fF MIM against the column's 45 fF bitline
MEMORY_F = 72e-15
BITLINE_F = 45e-15
# a hit's level is read this long before the next memory reset starts
READ_BEFORE_RESET_S = 0.5e-9
BLUR_BAND_V = 0.1


def read_threshold(vdd, vref):
    """Memory level that shares a bitline precharged to vdd down to vref exactly."""
    return vdd - (vdd - vref) * (MEMORY_F + BITLINE_F) / MEMORY_F


def hits(table, vdd):
    """(photon time from the gate fall of its window, final memory level) for every photon."""
    time = column(table, "time")
    falls = crossings(time, column(table, "xcol.gate"), vdd / 2, rising=False)
    resets = crossings(time, column(table, "rst_b"), vdd / 2, rising=False)
    if not falls:
        raise WaveformError("gate never falls")
    found = []
    for pixel in PIXELS:
        memory = column(table, f"xcol.xpix{pixel}.mem")
        for photon in crossings(time, column(table, f"ph{pixel}"), 0.5):
            fall = min(falls, key=lambda moment: abs(moment - photon))
            later = [moment for moment in resets if moment > photon]
            if not later:
                raise WaveformError(f"no memory reset after the photon at {photon * 1e9:.3f} ns on pixel {pixel}")
            found.append((photon - fall, value_at(time, memory, later[0] - READ_BEFORE_RESET_S), pixel))
    if not found:
        raise WaveformError("no photons")
    return sorted(found)


def crossing_offset(found, level):
    """Latest photon offset at which the stored level, rising with the offset, passes level."""
    inside = [(offset, memory) for offset, memory, _ in found]
    for (early, low), (late, high) in reversed(list(zip(inside, inside[1:]))):
        if low <= level < high:
            return early + (level - low) * (late - early) / (high - low)
    return None


def figures(found, vdd, vref):
    threshold = read_threshold(vdd, vref)
    last = crossing_offset(found, threshold)
    upper = crossing_offset(found, threshold + BLUR_BAND_V)
    lower = crossing_offset(found, threshold - BLUR_BAND_V)
    if last is None or upper is None or lower is None:
        raise WaveformError("the stored levels do not cross the read threshold and its band")
    before = [memory for offset, memory, _ in found if abs(offset + 1e-9) < 20e-12]
    after = [memory for offset, memory, _ in found if abs(offset - 1e-9) < 20e-12]
    if not before or not after:
        raise WaveformError("no photon 1 ns before or 1 ns after gate falls")
    return {
        "read_threshold_v": threshold,
        "last_hit_before_fall_ps": -last * 1e12,
        "blur_ps": (upper - lower) * 1e12,
        "hit_1ns_before_v": max(before),
        "hit_1ns_after_v": min(after),
        # fully stored means well below the threshold, not stored means well above it
        "hit_1ns_before_lost": int(max(before) > threshold - 2 * BLUR_BAND_V),
        "hit_1ns_after_stored": int(min(after) < threshold + 2 * BLUR_BAND_V),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(folder / "window_end.txt")
        found = hits(table, vdd)
        result = figures(found, vdd, 0.7 * vdd)
    except (KeyError, ValueError, WaveformError) as error:
        print(f"Error: {error}")
        return 1
    for offset, memory, pixel in found:
        print(f"# pixel {pixel}: photon {offset * 1e12:+.0f} ps from gate falling, memory {memory:.3f} V")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
