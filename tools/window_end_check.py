#!/usr/bin/env python3
"""Start and end of capture from the window_end bench: the level each hit leaves in its memory."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, column, crossings, read_table, value_at  # noqa: E402

PIXELS = (4, 5, 6, 7)
# a hit's level is read this long before the next memory reset starts
READ_BEFORE_RESET_S = 0.5e-9
BLUR_BAND_V = 0.1
# the capacitance probes start after this, once the last window has closed (benches/window_end.sp)
PROBE_AFTER_S = 481e-9
# a probed node must start this close to vdd
PROBE_START_BAND_V = 0.1
# the photons that the rows judge, and how close to their aim they must land
JUDGED_OFFSETS_S = (-1e-9, 1e-9)
JUDGED_BAND_S = 20e-12
# a photon this soon after a trig edge belongs to the sweep through the arming edge
EARLY_AFTER_TRIG_S = 8e-9


def probe_capacitance(time, level, current, vdd, vref):
    """Capacitance of a node from the bench's probe current: the charge it took from the node's
    level at the probe's start down to vref, over that swing."""
    moving = [index for index, moment in enumerate(time)
              if moment > PROBE_AFTER_S and abs(current[index]) > 0.5 * max(map(abs, current))]
    if not moving:
        raise WaveformError("no probe current after the last window")
    start = moving[0] - 1
    if abs(level[start] - vdd) > PROBE_START_BAND_V:
        raise WaveformError(f"a probed node starts at {level[start]:.3f} V, not near vdd")
    charge = 0.0
    for index in range(start + 1, len(time)):
        if level[index] <= vref:
            share = (level[index - 1] - vref) / (level[index - 1] - level[index])
            step = share * (time[index] - time[index - 1])
            end_current = current[index - 1] + share * (current[index] - current[index - 1])
            charge += step * (current[index - 1] + end_current) / 2
            return abs(charge) / (level[start] - vref)
        charge += (time[index] - time[index - 1]) * (current[index - 1] + current[index]) / 2
    raise WaveformError("a probed node never falls to vref")


def read_threshold(vdd, vref, memory_f, bitline_f):
    """Memory level that shares a bitline precharged to vdd down to vref exactly."""
    return vref - (vdd - vref) * bitline_f / memory_f


def photons(table, vdd):
    """(photon time, time of the trig edge before it, final memory level, pixel) for every photon."""
    time = column(table, "time")
    trigs = crossings(time, column(table, "trig"), vdd / 2)
    resets = crossings(time, column(table, "rst_b"), vdd / 2, rising=False)
    if not trigs:
        raise WaveformError("trig never rises")
    found = []
    for pixel in PIXELS:
        memory = column(table, f"xcol.xpix{pixel}.mem")
        for photon in crossings(time, column(table, f"ph{pixel}"), 0.5):
            earlier = [moment for moment in trigs if moment <= photon]
            later = [moment for moment in resets if moment > photon]
            if not earlier:
                raise WaveformError(f"no trig edge before the photon at {photon * 1e9:.3f} ns on pixel {pixel}")
            if not later:
                raise WaveformError(f"no memory reset after the photon at {photon * 1e9:.3f} ns on pixel {pixel}")
            found.append((photon, earlier[-1], value_at(time, memory, later[0] - READ_BEFORE_RESET_S), pixel))
    if not found:
        raise WaveformError("no photons")
    return found


def hits(table, vdd):
    """(photon time from the gate fall of its window, final memory level, pixel) for every photon
    of the sweep through the window's end."""
    time = column(table, "time")
    falls = crossings(time, column(table, "xcol.gate"), vdd / 2, rising=False)
    if not falls:
        raise WaveformError("gate never falls")
    found = []
    for photon, trig, memory, pixel in photons(table, vdd):
        if photon - trig < EARLY_AFTER_TRIG_S:
            continue
        fall = min(falls, key=lambda moment: abs(moment - photon))
        found.append((photon - fall, memory, pixel))
    if not found:
        raise WaveformError("no photons near gate falling")
    return sorted(found)


def early_hits(table, vdd):
    """(photon time from its trig edge, final memory level, pixel) for every photon of the sweep
    through the arming edge."""
    found = sorted((photon - trig, memory, pixel) for photon, trig, memory, pixel in photons(table, vdd)
                   if photon - trig < EARLY_AFTER_TRIG_S)
    if not found:
        raise WaveformError("no photons near the arming edge")
    return found


def trig_to_fall(table, vdd):
    """Trig to gate falling in the second window, as the deck's own first run takes it: the first
    window after the operating point closes about 60 ps later."""
    time = column(table, "time")
    trigs = crossings(time, column(table, "trig"), vdd / 2)
    falls = crossings(time, column(table, "xcol.gate"), vdd / 2, rising=False)
    if len(trigs) < 2 or not [moment for moment in falls if moment > trigs[1]]:
        raise WaveformError("no gate fall after a second trig edge")
    return min(moment for moment in falls if moment > trigs[1]) - trigs[1]


def capture_start(found, level):
    """Earliest photon offset from trig at which the stored level, falling with the offset,
    passes level."""
    inside = [(offset, memory) for offset, memory, _ in found]
    for (early, high), (late, low) in zip(inside, inside[1:]):
        if high > level >= low:
            return early + (high - level) * (late - early) / (high - low)
    return None


def crossing_offset(found, level):
    """Latest photon offset at which the stored level, rising with the offset, passes level."""
    inside = [(offset, memory) for offset, memory, _ in found]
    for (early, low), (late, high) in reversed(list(zip(inside, inside[1:]))):
        if low <= level < high:
            return early + (level - low) * (late - early) / (high - low)
    return None


def capacitances(table, vdd, vref):
    """(memory, bitline) capacitance in F, from the probes of pixel 5's memory and the bitline."""
    time = column(table, "time")
    memory = probe_capacitance(time, column(table, "xcol.xpix5.mem"), column(table, "vmmem#branch"), vdd, vref)
    bitline = probe_capacitance(time, column(table, "xcol.bl"), column(table, "vmbl#branch"), vdd, vref)
    return memory, bitline


def figures(found, vdd, vref, memory_f, bitline_f, early=None, fall_s=None):
    """The end of capture from the late sweep, and with the early sweep and trig to gate falling,
    its start and width."""
    threshold = read_threshold(vdd, vref, memory_f, bitline_f)
    last = crossing_offset(found, threshold)
    upper = crossing_offset(found, threshold + BLUR_BAND_V)
    lower = crossing_offset(found, threshold - BLUR_BAND_V)
    if last is None or upper is None or lower is None:
        raise WaveformError("the stored levels do not cross the read threshold and its band")
    before, after = ([memory for offset, memory, _ in found if abs(offset - aim) <= JUDGED_BAND_S]
                     for aim in JUDGED_OFFSETS_S)
    if not before or not after:
        raise WaveformError("no photon 1 ns before or 1 ns after gate falls")
    capture = {}
    if early is not None:
        start = capture_start(early, threshold)
        if start is None:
            raise WaveformError("the early photons' levels do not cross the read threshold")
        end = fall_s + last
        capture = {"capture_start_ns": start * 1e9, "capture_end_ns": end * 1e9,
                   "capture_width_ns": (end - start) * 1e9}
    return {
        "memory_ff": memory_f * 1e15,
        "bitline_ff": bitline_f * 1e15,
        "read_threshold_v": threshold,
        "last_hit_before_fall_ps": -last * 1e12,
        "blur_ps": (upper - lower) * 1e12,
        "hit_1ns_before_v": max(before),
        "hit_1ns_after_v": min(after),
        # a stored hit reads as a hit: its memory shares the bitline below vref
        "hit_1ns_before_margin_mv": (threshold - max(before)) * 1e3,
        "hit_1ns_after_margin_mv": (min(after) - threshold) * 1e3,
        "hit_1ns_before_lost": int(max(before) >= threshold),
        "hit_1ns_after_stored": int(min(after) < threshold),
        **capture,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(folder / "window_end.txt")
        vref = value_at(column(table, "time"), column(table, "vref"), PROBE_AFTER_S)
        found = hits(table, vdd)
        early = early_hits(table, vdd)
        result = figures(found, vdd, vref, *capacitances(table, vdd, vref), early=early,
                         fall_s=trig_to_fall(table, vdd))
    except (KeyError, ValueError, WaveformError) as error:
        print(f"Error: {error}")
        return 1
    for offset, memory, pixel in early:
        print(f"# pixel {pixel}: photon {offset * 1e12:.0f} ps after trig, memory {memory:.3f} V")
    for offset, memory, pixel in found:
        print(f"# pixel {pixel}: photon {offset * 1e12:+.0f} ps from gate falling, memory {memory:.3f} V")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
