#!/usr/bin/env python3
"""Window edge jitter estimated from the .noise spectra of the jitter bench."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, read_table  # noqa: E402

# Drift below 1 kHz is left to the trim: a burst is searched again long before it builds up.
LOWEST_HZ = 1e3

# both transimpedances in the deck
VOLTS_PER_AMP = 1e6

PRINTED = ("ramp_current_a", "ramp_ns", "decide_ns", "rep_slope_v_per_s")


class JitterError(Exception):
    pass


def read_spectrum(path):
    """(frequencies, densities) from a two-column wrdata file with its header line."""
    try:
        table = read_table(path)
    except WaveformError as error:
        raise JitterError(str(error)) from None
    if len(table) != 2:
        raise JitterError(f"{path}: {len(table)} columns, not a frequency and a density")
    frequency, density = table.values()
    if any(value < 0 for value in density):
        raise JitterError(f"{path}: a noise density is negative")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise JitterError(f"{path}: frequencies do not rise")
    return frequency, density


def windowed_power(frequency, density, window_s, weight_time=True):
    """Integral of density^2 x |H|^2 from LOWEST_HZ up, H the transfer of an average (or sum) over window_s.

    With weight_time the window integrates (|H| = T sinc), which turns a current density into a
    charge; without it the window averages (|H| = sinc), which keeps a voltage a voltage.
    """
    points = [(f, d) for f, d in zip(frequency, density) if f >= LOWEST_HZ]
    if len(points) < 2:
        raise JitterError(f"the spectrum has fewer than two points above {LOWEST_HZ:g} Hz")
    scale = window_s if weight_time else 1.0

    def integrand(f, d):
        x = math.pi * f * window_s
        sinc = 1.0 if x == 0 else math.sin(x) / x
        return (d * scale * sinc) ** 2

    total = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        # the spectrum is on a log grid, so each interval is split to follow the sinc's lobes
        steps = max(1, math.ceil((f1 - f0) * window_s * 8))
        for k in range(steps):
            a = f0 + (f1 - f0) * k / steps
            b = f0 + (f1 - f0) * (k + 1) / steps
            da = d0 + (d1 - d0) * k / steps
            db = d0 + (d1 - d0) * (k + 1) / steps
            total += (integrand(a, da) + integrand(b, db)) / 2 * (b - a)
    return total


def ramp_jitter_s(frequency, current_density, ramp_s, current_a):
    """Edge jitter of one starved ramp: the noise charge over the ramp time, over its current."""
    if current_a <= 0 or ramp_s <= 0:
        raise JitterError("ramp current and time must be positive")
    return math.sqrt(windowed_power(frequency, current_density, ramp_s)) / current_a


def sampler_jitter_s(frequency, input_density, decide_s, slope_v_per_s):
    """Decision jitter of the sampler: both input devices' noise averaged over the decision, over the data slope."""
    if decide_s <= 0 or slope_v_per_s == 0:
        raise JitterError("decision time must be positive and the data slope non-zero")
    voltage = math.sqrt(2 * windowed_power(frequency, input_density, decide_s, weight_time=False))
    return voltage / abs(slope_v_per_s)


def printed_values(log_text, names=PRINTED):
    found = {}
    for name in names:
        matches = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, re.M)
        if not matches:
            raise JitterError(f"{name} is not in the log")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise JitterError(f"{name} = {matches[-1]} is not a number") from None
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = printed_values((folder / "run.log").read_text() if (folder / "run.log").is_file() else "")
        frequency, ramp_density = read_spectrum(folder / "ramp_noise.txt")
        ramp_current_density = [d / VOLTS_PER_AMP for d in ramp_density]
        ramp = ramp_jitter_s(frequency, ramp_current_density, values["ramp_ns"] * 1e-9,
                             values["ramp_current_a"])
        frequency, input_density = read_spectrum(folder / "sampler_noise.txt")
        sampler = sampler_jitter_s(frequency, input_density, values["decide_ns"] * 1e-9,
                                   values["rep_slope_v_per_s"])
    except (JitterError, OSError) as error:
        print(f"jitter_estimate: {error}", file=sys.stderr)
        return 1
    print(f"ramp_jitter_ps = {ramp * 1e12:.3f}")
    print(f"sampler_jitter_ps = {sampler * 1e12:.4f}")
    # a search decision sees the replica's edge through the sampler
    print(f"decision_noise_ps = {math.hypot(ramp, sampler) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
