"""Photons lost to the SPAD's dead time inside one armed window.

An avalanche blinds the SPAD until the recharge re-arms it, and a photon in that time is lost
without extending it, so the counter is non-paralysable. Every window starts armed, because the
clamp empties the cathode at the window's end and the next window arms it afresh. The k-th
avalanche of a window then comes at (k - 1) tau plus the sum of k exponential waits.

For the one-bit pixel the dead time does not change P0. A frame reads empty only if no avalanche
came in any window, and the dead time can only hide a photon that follows an avalanche in the
same window, by which time the bit is already set. With a dead time of 4 to 7 ns, windows of
about 11 ns and a gate period of 50 ns, a dead time never reaches into the next window either.
So ln(1/P0) needs no dead-time correction. What the dead time does remove is the second and
later photons of a window, which a counting pixel would miss and the one-bit pixel ignores anyway.
"""

import math


def _poisson_at_least(k, mean):
    """P(N >= k) for a Poisson count with the given mean."""
    if k <= 0:
        return 1.0
    if mean <= 0:
        return 0.0
    below = sum(math.exp(-mean + j * math.log(mean) - math.lgamma(j + 1)) for j in range(k))
    return max(0.0, 1.0 - below)


def counted_in_window(rate, window, dead_time):
    """Expected avalanches in a window that opens armed, for photons arriving at the rate."""
    if rate < 0 or window < 0 or dead_time <= 0:
        raise ValueError("rate and window must not be negative, and the dead time must be positive")
    total = 0.0
    for k in range(1, int(window / dead_time) + 2):
        live = window - (k - 1) * dead_time
        if live <= 0:
            break
        total += _poisson_at_least(k, rate * live)
    return total


def loss_fraction(rate, window, dead_time):
    """Share of the photons of a window that arrive while the SPAD is blind."""
    arriving = rate * window
    if arriving == 0:
        return 0.0
    return 1.0 - counted_in_window(rate, window, dead_time) / arriving


def steady_loss_fraction(rate, dead_time):
    """The non-paralysable loss of a long exposure: n tau / (1 + n tau)."""
    return rate * dead_time / (1 + rate * dead_time)


def reaches_next_window(dead_time, armed_time, period):
    """True if an avalanche at the very end of a window could still blind the next one."""
    return dead_time > period - armed_time
