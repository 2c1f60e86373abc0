"""Dark counts of the external SPAD, scaled with temperature, and their correction.

The figure at room temperature is the median dark count rate of the 2.2 um pitch SPAD in
"High fill-factor miniaturized SPAD arrays with a guard-ring-sharing technique" (Morimoto and
Charbon), Table 1: 751 cps at 4 V of excess bias, the highest of that work's own devices, at the
excess bias nearest to our 3.0 to 3.6 V. The table gives no temperature dependence, so we scale
the whole figure as thermal generation through mid-gap traps, which follows the intrinsic
carrier density, n_i ~ T^1.5 exp(-Eg / 2kT). That doubles the rate every 9 C near room
temperature and every 13 C near 100 C, and gives 144 times the room-temperature figure at 105 C
(108 kcps). We take that as an upper bound, because the tunnelling share stays nearly flat with
temperature ("High Resolution, Fully Digital Photon-Counting Image Sensors in DSM CMOS
Technologies", Section 1.2.3). Below room temperature that share is unknown and may be all of
the figure, so we keep the room-temperature rate there rather than let it fall.

A SPAD with the 11,000 cps of the 3D-stacked device in the same table would raise the
estimator's own error at 0.01 detections a frame and 105 C to about 2.3 %. The rate recovery
keeps that error under 1 % for SPADs up to about 2,200 cps at room temperature.

A dark count is an avalanche like any other, so dark counts add a Poisson mean of
rate x armed time per window to the photons, and ln(1/P0) carries that mean on top of the
photon rate. The correction subtracts it.
"""

import math

ROOM_RATE_CPS = 751.0
ROOM_TEMP_C = 25.0

SILICON_GAP_EV = 1.12
BOLTZMANN_EV = 8.617333e-5
KELVIN = 273.15


def thermal_ratio(temp_c, reference_c=ROOM_TEMP_C):
    """n_i at temp_c over n_i at the reference temperature."""
    t = temp_c + KELVIN
    t0 = reference_c + KELVIN
    if t <= 0 or t0 <= 0:
        raise ValueError("temperatures must lie above absolute zero")
    exponent = SILICON_GAP_EV / (2 * BOLTZMANN_EV) * (1 / t0 - 1 / t)
    return (t / t0) ** 1.5 * math.exp(exponent)


def dark_count_rate(temp_c, room_rate=ROOM_RATE_CPS):
    """Dark count rate in counts per second at a temperature."""
    return room_rate * max(1.0, thermal_ratio(temp_c))


def dark_mean(rate_cps, armed_time, windows=1):
    """Poisson mean of dark counts over the armed time of the given windows."""
    if rate_cps < 0 or armed_time < 0 or windows < 0:
        raise ValueError("dark rate, armed time and windows must not be negative")
    return rate_cps * armed_time * windows


def dark_probability(rate_cps, armed_time, windows=1):
    """Probability of at least one dark count over the armed time of the given windows."""
    return -math.expm1(-dark_mean(rate_cps, armed_time, windows))


def corrected_rate(raw_rate, dark_per_frame):
    """Photon rate from ln(1/P0), with the dark counts' mean taken out."""
    return raw_rate - dark_per_frame
