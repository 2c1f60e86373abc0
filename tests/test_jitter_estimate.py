import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from jitter_estimate import (JitterError, printed_values, ramp_jitter_s, read_spectrum,  # noqa: E402
                             sampler_jitter_s)


def flat(density, start=1e3, stop=1e12, per_decade=10):
    decades = round(math.log10(stop / start))
    frequency = [start * 10 ** (k / per_decade) for k in range(decades * per_decade + 1)]
    return frequency, [density] * len(frequency)


def test_white_current_over_a_ramp():
    # a white density S integrated over T gives a charge of S sqrt(T/2)
    frequency, density = flat(1e-12)
    jitter = ramp_jitter_s(frequency, density, 2e-9, 1e-6)
    assert jitter == pytest.approx(1e-12 * math.sqrt(1e-9) / 1e-6, rel=0.01)


def test_ramp_jitter_scales_with_time_and_current():
    frequency, density = flat(1e-12)
    base = ramp_jitter_s(frequency, density, 1e-9, 2e-6)
    assert ramp_jitter_s(frequency, density, 4e-9, 2e-6) == pytest.approx(2 * base, rel=0.01)
    assert ramp_jitter_s(frequency, density, 1e-9, 1e-6) == pytest.approx(2 * base, rel=0.01)


def test_sampler_white_noise_and_slope_sign():
    # both devices' density e averaged over T: e / sqrt(T), over the slope
    frequency, density = flat(1e-8)
    falling = sampler_jitter_s(frequency, density, 1e-10, -1e9)
    rising = sampler_jitter_s(frequency, density, 1e-10, 1e9)
    assert falling == pytest.approx(1e-12, rel=0.01)
    assert rising == falling


def test_flicker_below_the_lowest_frequency_is_left_out():
    frequency, density = flat(1e-12)
    low = [1e-9 if f < 1e3 else d for f, d in zip([1.0] + frequency, [0.0] + density)]
    assert ramp_jitter_s([1.0] + frequency, low, 2e-9, 1e-6) == pytest.approx(
        ramp_jitter_s(frequency, density, 2e-9, 1e-6), rel=1e-6)


def test_spectrum_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-6\n 1e4 1e-6\n")
    assert read_spectrum(path) == ([1e3, 1e4], [2e-6, 1e-6])


@pytest.mark.parametrize("text", [
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n 1e3 2e-6\n 1e4 nan\n",
    " frequency onoise_spectrum\n 1e3 2e-6\n 1e4 -1e-6\n",
    " frequency onoise_spectrum\n 1e4 2e-6\n 1e3 1e-6\n",
    " frequency onoise_spectrum\n 1e3 2e-6\n 1e4 x\n",
    " frequency onoise_spectrum\n 1e3 2e-6 5\n 1e4 1e-6\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(JitterError):
        read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(JitterError):
        read_spectrum(tmp_path / "absent.txt")


def test_printed_values_take_the_last_and_fail_when_missing():
    log = "ramp_ns = 1\nramp_ns = 3.0\nramp_current_a = 4e-6\ndecide_ns = 0.09\nrep_slope_v_per_s = -5e9\n"
    assert printed_values(log)["ramp_ns"] == 3.0
    with pytest.raises(JitterError):
        printed_values("ramp_ns = 3.0\n")
    with pytest.raises(JitterError):
        printed_values(log.replace("4e-6", "failed"))
