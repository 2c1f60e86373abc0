import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from waveform import WaveformError  # noqa: E402
from wake_check import busy_at_requests, wake_time_ns, window_delays, worst_error_ps  # noqa: E402


def trace(delays_ns, period=50e-9, first=100e-9, vdd=1.2, vddh=3.3):
    """trig pulses and a cathode that arms delays_ns after each of them."""
    time, trig, cathode = [0.0], [0.0], [0.0]
    for index, delay in enumerate(delays_ns):
        start = first + index * period
        arm = start + delay * 1e-9
        for moment, t_level, c_level in ((start - 0.1e-9, 0, 0), (start + 0.1e-9, vdd, 0), (start + 3e-9, 0, 0),
                                         (arm - 0.1e-9, 0, 0), (arm + 0.1e-9, 0, vddh), (start + 16e-9, 0, vddh),
                                         (start + 17e-9, 0, 0)):
            time.append(moment)
            trig.append(t_level)
            cathode.append(c_level)
    return time, trig, cathode


def test_settles_on_third_window():
    time, trig, cathode = trace([6.0, 5.4, 5.1, 4.95, 5.05])
    delays = window_delays(time, trig, cathode, 1.2, 3.3)
    assert [round(delay, 3) for _, delay in delays] == [6.0, 5.4, 5.1, 4.95, 5.05]
    # third window starts at 200 ns, its edge at 205.1 ns; pd fell at 60 ns
    assert wake_time_ns(delays, 60e-9) == pytest.approx(145.1, abs=0.01)


def test_a_later_miss_restarts_the_count():
    time, trig, cathode = trace([5.0, 5.3, 5.0, 5.0])
    delays = window_delays(time, trig, cathode, 1.2, 3.3)
    assert wake_time_ns(delays, 0.0) == pytest.approx(205.0, abs=0.01)


def test_early_and_late_both_miss():
    for delays_ns in ([4.8, 4.8], [5.2, 5.2]):
        time, trig, cathode = trace(delays_ns)
        assert math.isnan(wake_time_ns(window_delays(time, trig, cathode, 1.2, 3.3), 0.0))


def test_windows_before_the_moment_are_left_out():
    time, trig, cathode = trace([6.0, 5.0, 5.0])
    assert len(window_delays(time, trig, cathode, 1.2, 3.3, after=120e-9)) == 2


def test_frame_while_busy_is_caught():
    time = [0.0, 100e-9, 101e-9, 600e-9, 601e-9, 700e-9, 701e-9, 900e-9]
    busy = [1.2, 1.2, 1.2, 1.2, 0.0, 0.0, 0.0, 0.0]
    early = [0.0, 0.0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    late = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2]
    assert busy_at_requests(time, early, busy, 1.2) == [pytest.approx(100.5e-9)]
    assert busy_at_requests(time, late, busy, 1.2) == []


def test_worst_error_keeps_its_sign_in_either_order():
    time, trig, cathode = trace([5.06, 4.88, 5.0])
    assert worst_error_ps(window_delays(time, trig, cathode, 1.2, 3.3)) == pytest.approx(-120, abs=0.5)
    time, trig, cathode = trace([4.95, 5.13, 5.0])
    assert worst_error_ps(window_delays(time, trig, cathode, 1.2, 3.3)) == pytest.approx(130, abs=0.5)


def test_worst_error_needs_a_window():
    with pytest.raises(WaveformError):
        worst_error_ps([])
