"""Photon rate from the column's binary frames, by ln(1/P0), and a Monte Carlo of those frames.

A frame is a frame reset, 20 windows of the 20 MHz gates (one microsecond) and a read. Photons
and dark counts arrive as Poisson events in each window's armed time, every avalanche blinds the
SPAD for the dead time, the frame's first avalanche sets the bit, and droop can flip a bit at the
read. With no avalanche P0 = exp(-(rate + dark)), so ln(1/P0) less the dark mean returns the rate.

We pool the column's eight pixels, 8 x 10^6 pixel-frames at a rate, and take the dark mean from
the model (the dark count rate times the simulated armed time) instead of from a dark frame. A
dark frame of the same size would add its own shot noise, about as large as the signal's at
0.01 detections a frame and 105 C, and would only measure a mean that the model already holds.
"""

import math
from dataclasses import dataclass

import numpy as np

APPLIED_RATES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
FRAMES = 10**6
PIXELS = 8
WINDOWS = 20
GATE_PERIOD = 50e-9
SEED = 1

# pixel-frames drawn at a time, to keep the event arrays to tens of MB
CHUNK = 10**6


@dataclass
class Column:
    """Model parameters at one corner."""

    armed_time: float
    dead_time: float
    dark_rate: float
    hit_flip: float = 0.0
    empty_flip: float = 0.0
    windows: int = WINDOWS
    period: float = GATE_PERIOD

    @property
    def dark_per_frame(self):
        return self.dark_rate * self.armed_time * self.windows


@dataclass
class Frames:
    """What the Monte Carlo of one applied rate gave."""

    applied: float
    pixel_frames: int
    zeros: int
    photons: int
    photon_avalanches: int
    avalanches: int
    flips: int


def rate_from_p0(p0):
    """ln(1/P0)."""
    if not 0 < p0 <= 1:
        raise ValueError(f"P0 = {p0} is not a probability that ln(1/P0) can use")
    return -math.log(p0)


def p0_before_read(p0_read, hit_flip, empty_flip):
    """P0 of the stored bits from P0 as read, with the read's flips undone."""
    keep = 1 - hit_flip - empty_flip
    if keep <= 0:
        raise ValueError("a read that flips that often carries no information")
    return (p0_read - hit_flip) / keep


def estimator_sigma(p0, samples):
    """Standard deviation of ln(1/P0) measured over a number of binary samples."""
    if samples <= 0 or not 0 < p0 <= 1:
        raise ValueError("the estimator needs samples and a P0 above zero")
    return math.sqrt((1 - p0) / (samples * p0))


def recovered_rate(zeros, samples, column):
    """The rate estimate from a count of empty pixel-frames, and its statistical sigma."""
    if not 0 < zeros <= samples:
        raise ValueError(f"{zeros} empty pixel-frames out of {samples}")
    p0 = p0_before_read(zeros / samples, column.hit_flip, column.empty_flip)
    estimate = rate_from_p0(p0) - column.dark_per_frame
    return estimate, estimator_sigma(p0, samples)


def error_pct(estimate, applied):
    return abs(estimate - applied) / applied * 100


def worst_error(estimates, applied_rates):
    """The largest relative error in %, and the applied rate at which it occurs."""
    if len(estimates) != len(applied_rates) or not estimates:
        raise ValueError("every applied rate needs one estimate")
    errors = [(error_pct(e, a), a) for e, a in zip(estimates, applied_rates)]
    return max(errors)


def _blind_filter(group, time, dead_time):
    """Avalanches among events sorted by group, then by time. The first event of a group always
    fires, and a later one fires unless it comes within the dead time of the group's last
    avalanche."""
    count = len(time)
    index = np.arange(count)
    starts = np.ones(count, dtype=bool)
    starts[1:] = group[1:] != group[:-1]
    first = np.maximum.accumulate(np.where(starts, index, 0))
    fired = starts.copy()
    later = np.flatnonzero(~starts)
    if later.size == 0:
        return fired

    # time of each group's latest avalanche, kept at the group's first event
    last = time.copy()
    rank = index[later] - first[later]
    for r in range(1, rank.max() + 1):
        events = later[rank == r]
        head = first[events]
        ok = time[events] >= last[head] + dead_time
        fired[events[ok]] = True
        last[head[ok]] = time[events[ok]]
    return fired


def simulate(column, applied, pixel_frames, seed_key):
    """Monte Carlo of pixel-frames at an applied rate in detections a frame."""
    if column.dead_time <= 0 or column.armed_time <= 0:
        raise ValueError("the column needs a positive armed time and dead time")
    rng = np.random.default_rng([SEED, seed_key])
    mean = applied + column.dark_per_frame
    photon_share = applied / mean
    totals = dict(zeros=0, photons=0, photon_avalanches=0, avalanches=0, flips=0)
    chunks = -(-pixel_frames // CHUNK)
    for chunk in range(chunks):
        size = min(CHUNK, pixel_frames - chunk * CHUNK)

        # photons and dark counts as one Poisson stream, each event in a random window
        counts = rng.poisson(mean, size)
        owner = np.repeat(np.arange(size), counts)
        group = owner * column.windows + rng.integers(0, column.windows, owner.size)
        inside = rng.uniform(0, column.armed_time, owner.size)

        # events in time order inside each window; the events come sorted by pixel-frame, so
        # the stable sort only has short runs to mend
        order = np.argsort(group + inside / column.armed_time, kind="stable")
        group, inside = group[order], inside[order]
        owner = group // column.windows
        is_photon = rng.uniform(size=owner.size) < photon_share

        fired = _blind_filter(group, inside, column.dead_time)

        # first avalanche stores the bit, the read may flip it
        stored = np.zeros(size, dtype=bool)
        stored[owner[fired]] = True
        draw = rng.uniform(size=size)
        flipped = np.where(stored, draw < column.hit_flip, draw < column.empty_flip)
        read = stored ^ flipped

        totals["zeros"] += int(size - read.sum())
        totals["photons"] += int(is_photon.sum())
        totals["photon_avalanches"] += int((fired & is_photon).sum())
        totals["avalanches"] += int(fired.sum())
        totals["flips"] += int(flipped.sum())
    return Frames(applied=applied, pixel_frames=pixel_frames, **totals)


def sweep(column, rates=APPLIED_RATES, frames=FRAMES, pixels=PIXELS):
    """Monte Carlo and estimate at every applied rate, with the same seeds at every corner."""
    results = []
    for key, applied in enumerate(rates):
        run = simulate(column, applied, frames * pixels, key)
        estimate, sigma = recovered_rate(run.zeros, run.pixel_frames, column)
        results.append((run, estimate, sigma))
    return results
