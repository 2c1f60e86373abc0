"""Storage droop of the pixel memory and the chance that it makes a bit read wrong.

A stored hit sits near vss on the 72 fF MIM and rises, an empty node sits at vdd and falls. Both
move by dV = I t / C, where I is the average current into the node over whole gate cycles, so it
holds the junction and select-device leakage and the charge the gate device moves at each window.
The read shares the node with the bitline precharged to vdd, which leaves the bitline at
vdd - k (vdd - v_mem), and the sense amplifier compares that with vref = 0.7 vdd.

The strip bench takes I over the ten gate cycles that follow the stored hit. There the gate
device adds the most charge a window, and the rise slows as the node climbs, so the straight
line overstates the droop over a frame. Even so, after a 1 us frame and the read the margins
stay above 320 mV at every corner, 32 times the offset budget, and the chance of a wrong bit is
below 1e-226 (model_rate bench, all five corners, extracted strip, 2026-12-21).
"""

import math
from dataclasses import dataclass

# The pixel's 8u x 6u cap_cmim at 1.5 fF/um2. Currents are referred to this value at every corner,
# which moves the printed current with the kit's cap corner but never the droop, because the
# bench measures the slope and the model only turns it back into a voltage.
MEMORY_CAPACITANCE = 72e-15

VREF_RATIO = 0.7

# Offset budget of the sense amplifier (architecture, Budgets): the spread that a margin is
# weighed against when it is turned into a probability.
READ_SIGMA = 10e-3


def node_voltage(start, current, time, capacitance=MEMORY_CAPACITANCE):
    """Level of a floating node after a time, with a current flowing into it."""
    if capacitance <= 0:
        raise ValueError("the node needs a positive capacitance")
    if time < 0:
        raise ValueError("time runs forward only")
    return start + current * time / capacitance


def current_from_levels(start, end, time, capacitance=MEMORY_CAPACITANCE):
    """Average current into a node that moved from start to end in the given time."""
    if time <= 0:
        raise ValueError("the two levels need a positive time between them")
    return capacitance * (end - start) / time


def shared_bitline(v_mem, vdd, share):
    """Bitline level after a read, precharged to vdd and shared with the memory node."""
    return vdd - share * (vdd - v_mem)


def share_from_read(v_mem, v_bitline, vdd):
    """The share k seen by a read of a stored hit."""
    swing = vdd - v_mem
    if swing <= 0.1 * vdd:
        raise ValueError(f"a hit at {v_mem:.3f} V is too close to vdd to give a share")
    share = (vdd - v_bitline) / swing
    if not 0 < share < 1:
        raise ValueError(f"a share of {share:.3f} is not a charge share")
    return share


def log10_tail(x):
    """log10 of the Gaussian tail Q(x) = P(X > x), also far beyond where Q underflows."""
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    series = 1 - 1 / x**2 + 3 / x**4
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


@dataclass
class Memory:
    """The memory node at one corner, as the strip bench measured it."""

    vdd: float
    share: float
    hit_start: float
    hit_current: float
    empty_start: float
    empty_current: float
    capacitance: float = MEMORY_CAPACITANCE
    sigma: float = READ_SIGMA

    @property
    def vref(self):
        return VREF_RATIO * self.vdd

    def hit_level(self, time):
        return node_voltage(self.hit_start, self.hit_current, time, self.capacitance)

    def empty_level(self, time):
        return node_voltage(self.empty_start, self.empty_current, time, self.capacitance)

    def hit_margin(self, time):
        """vref less the bitline of a hit held for the time; positive reads right."""
        return self.vref - shared_bitline(self.hit_level(time), self.vdd, self.share)

    def empty_margin(self, time):
        """The bitline of an empty node held for the time, less vref; positive reads right.
        The select device stays off until the node falls a threshold below vdd, so the full
        share overstates the pull of a drooped empty node on the bitline."""
        level = min(self.empty_level(time), self.vdd)
        return shared_bitline(level, self.vdd, self.share) - self.vref

    def hit_error_log10(self, time):
        return log10_tail(self.hit_margin(time) / self.sigma)

    def empty_error_log10(self, time):
        return log10_tail(self.empty_margin(time) / self.sigma)

    def flip_probabilities(self, time):
        """(hit read as empty, empty read as hit) after the time."""
        return 10 ** self.hit_error_log10(time), 10 ** self.empty_error_log10(time)
