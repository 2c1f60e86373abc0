import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import window_end_check  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.2
STEP = 20e-12
OFFSETS = [round(-1.5e-9 + 0.1e-9 * step, 13) for step in range(16)] + [1e-9]


def stored(offset):
    """Known answer: full hit until 300 ps before the fall, none after 100 ps before it, linear between."""
    share = min(max((offset + 0.3e-9) / 0.2e-9, 0.0), 1.0)
    return VDD * share


EARLY_OFFSETS = [round(4.6e-9 + 0.1e-9 * step, 13) for step in range(8)]


def stored_early(offset):
    """Known answer: no hit until 4.85 ns after trig, a full hit from 4.95 ns, linear between."""
    share = min(max((offset - 4.85e-9) / 0.1e-9, 0.0), 1.0)
    return VDD * (1.0 - share)


MEMORY_F = 72e-15
BITLINE_F = 45e-15


PROBE_S = window_end_check.PROBE_AFTER_S + 1e-9


def probe(time, capacitance, current, start=1.21):
    """A node at start until the probe starts, then drawn down by a constant current, and that current."""
    level = [start - max(moment - PROBE_S, 0.0) * current / capacitance for moment in time]
    return level, [current if moment > PROBE_S else 0.0 for moment in time]


def bench(level=stored, offsets=OFFSETS, gate_falls=True, memory_f=MEMORY_F, bitline_f=BITLINE_F,
          early_level=stored_early, early_offsets=EARLY_OFFSETS):
    """Table of a run on a 20 ps grid: windows 50 ns apart from 30 ns, gate falling 16 ns after each
    trig edge, the memories reset from 28 ns after it, four photons a window, and the capacitance
    probes after the last window."""
    def index(moment):
        return round(moment / STEP)

    late_windows = (len(offsets) + 3) // 4
    windows = late_windows + (len(early_offsets) + 3) // 4
    count = index(PROBE_S + 18e-9)
    starts = [index(30e-9 + window * 50e-9) for window in range(windows)]
    period = index(50e-9)
    table = {"time": [number * STEP for number in range(count)]}
    gate = [0.0] * count
    trig = [0.0] * count
    for start in starts:
        trig[start:start + index(5e-9)] = [VDD] * index(5e-9)
    table["trig"] = trig
    reset = [0.0 if number < index(25e-9) else VDD for number in range(count)]
    for start in starts:
        if gate_falls:
            gate[start + index(6e-9):start + index(16e-9)] = [VDD] * index(10e-9)
        reset[start + index(28e-9):start + period] = [0.0] * (period - index(28e-9))
    table["xcol.gate"] = gate
    table["rst_b"] = reset
    for pixel in window_end_check.PIXELS:
        table[f"ph{pixel}"] = [0.0] * count
        table[f"xcol.xpix{pixel}.mem"] = [VDD] * count
    for number, offset in enumerate(offsets):
        window, slot = divmod(number, 4)
        pixel = 4 + slot
        photon = starts[window] + index(16e-9 + offset)
        table[f"ph{pixel}"][photon:photon + index(0.3e-9)] = [1.0] * index(0.3e-9)
        end = starts[window] + index(28e-9)
        table[f"xcol.xpix{pixel}.mem"][photon:end] = [level(offset)] * (end - photon)
    for number, offset in enumerate(early_offsets):
        window, slot = divmod(number, 4)
        pixel = 4 + slot
        photon = starts[late_windows + window] + index(offset)
        table[f"ph{pixel}"][photon:photon + index(0.04e-9)] = [1.0] * index(0.04e-9)
        end = starts[late_windows + window] + index(28e-9)
        table[f"xcol.xpix{pixel}.mem"][photon:end] = [early_level(offset)] * (end - photon)
    time = table["time"]
    probed, table["vmmem#branch"] = probe(time, memory_f, 5e-6)
    table["xcol.xpix5.mem"] = [value if moment > window_end_check.PROBE_AFTER_S else old
                               for moment, value, old in zip(time, probed, table["xcol.xpix5.mem"])]
    table["xcol.bl"], table["vmbl#branch"] = probe(time, bitline_f, 3e-6)
    table["vref"] = [0.7 * VDD] * count
    return table


def test_known_answer():
    found = window_end_check.hits(bench(), VDD)
    assert len(found) == 17
    assert found[0][0] == pytest.approx(-1.5e-9, abs=STEP / 2)
    result = window_end_check.figures(found, VDD, 0.7 * VDD, MEMORY_F, BITLINE_F)
    assert result["read_threshold_v"] == pytest.approx(0.615, abs=1e-3)
    assert result["last_hit_before_fall_ps"] == pytest.approx(197.5, abs=STEP * 1e12)
    assert result["blur_ps"] == pytest.approx(33.3, abs=3)
    assert result["hit_1ns_before_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["hit_1ns_after_v"] == pytest.approx(VDD, abs=1e-6)
    assert result["hit_1ns_before_margin_mv"] == pytest.approx(615, abs=1)
    assert result["hit_1ns_after_margin_mv"] == pytest.approx(585, abs=1)
    assert result["hit_1ns_before_lost"] == 0
    assert result["hit_1ns_after_stored"] == 0


def test_capture_start_end_and_width():
    table = bench()
    early = window_end_check.early_hits(table, VDD)
    assert len(early) == 8
    assert early[0][0] == pytest.approx(4.6e-9, abs=STEP / 2)
    fall = window_end_check.trig_to_fall(table, VDD)
    assert fall == pytest.approx(16e-9, abs=STEP)
    result = window_end_check.figures(window_end_check.hits(table, VDD), VDD, 0.7 * VDD, MEMORY_F,
                                      BITLINE_F, early=early, fall_s=fall)
    assert result["capture_start_ns"] == pytest.approx(4.899, abs=0.02)
    assert result["capture_end_ns"] == pytest.approx(15.8025, abs=0.02)
    assert result["capture_width_ns"] == pytest.approx(10.904, abs=0.03)


def test_capture_start_takes_the_first_crossing_in_either_order():
    # a later photon that was lost must not move the start, and a start that comes later moves it
    def lost_late(offset):
        return VDD if abs(offset - 5.2e-9) < 1e-12 else stored_early(offset)
    result = window_end_check.capture_start(window_end_check.early_hits(bench(early_level=lost_late), VDD), 0.615)
    assert result == pytest.approx(4.899e-9, abs=0.02e-9)
    def later(offset):
        return stored_early(offset - 0.2e-9)
    result = window_end_check.capture_start(window_end_check.early_hits(bench(early_level=later), VDD), 0.615)
    assert result == pytest.approx(5.099e-9, abs=0.02e-9)


def test_trig_to_fall_takes_the_second_window():
    table = bench()
    index = round(30e-9 / STEP)
    # the first window closes 0.2 ns later; the figure must not follow it
    table["xcol.gate"][index + round(16e-9 / STEP):index + round(16.2e-9 / STEP)] = [VDD] * round(0.2e-9 / STEP)
    assert window_end_check.trig_to_fall(table, VDD) == pytest.approx(16e-9, abs=STEP)
    table["trig"] = [0.0] * len(table["trig"])
    with pytest.raises(WaveformError):
        window_end_check.trig_to_fall(table, VDD)


def test_early_sweep_that_never_stores_fails():
    table = bench(early_level=lambda offset: VDD)
    with pytest.raises(WaveformError):
        window_end_check.figures(window_end_check.hits(table, VDD), VDD, 0.7 * VDD, MEMORY_F, BITLINE_F,
                                 early=window_end_check.early_hits(table, VDD),
                                 fall_s=window_end_check.trig_to_fall(table, VDD))
    with pytest.raises(WaveformError):
        window_end_check.early_hits(bench(early_offsets=[]), VDD)


def test_probes_give_both_capacitances():
    memory, bitline = window_end_check.capacitances(bench(), VDD, 0.7 * VDD)
    assert memory == pytest.approx(MEMORY_F, rel=0.01)
    assert bitline == pytest.approx(BITLINE_F, rel=0.01)
    memory, bitline = window_end_check.capacitances(bench(memory_f=40e-15, bitline_f=90e-15), VDD, 0.7 * VDD)
    assert memory == pytest.approx(40e-15, rel=0.01)
    assert bitline == pytest.approx(90e-15, rel=0.01)


def test_hit_just_above_the_threshold_is_lost():
    def weak(offset):
        return 0.65 if abs(offset + 1e-9) < 1e-12 else stored(offset)
    result = window_end_check.figures(window_end_check.hits(bench(weak), VDD), VDD, 0.7 * VDD, MEMORY_F, BITLINE_F)
    assert result["hit_1ns_before_lost"] == 1
    assert result["hit_1ns_before_margin_mv"] == pytest.approx(-35, abs=1)


def test_probe_that_does_not_start_at_vdd_or_reach_vref_fails():
    table = bench()
    time = table["time"]
    table["xcol.bl"], table["vmbl#branch"] = probe(time, BITLINE_F, 3e-6, start=0.9)
    with pytest.raises(WaveformError):
        window_end_check.capacitances(table, VDD, 0.7 * VDD)
    table["xcol.bl"], table["vmbl#branch"] = probe(time, 10e-12, 3e-6)
    with pytest.raises(WaveformError):
        window_end_check.capacitances(table, VDD, 0.7 * VDD)


def test_photon_after_the_fall_that_stores_is_flagged():
    def leaky(offset):
        return 0.2 if offset > 0.5e-9 else stored(offset)
    result = window_end_check.figures(window_end_check.hits(bench(leaky), VDD), VDD, 0.7 * VDD, MEMORY_F, BITLINE_F)
    assert result["hit_1ns_after_stored"] == 1
    assert result["hit_1ns_before_lost"] == 0


def test_latest_crossing_is_taken():
    def twice(offset):
        # an early hit that was half lost must not move the end of capture
        return 0.9 if abs(offset + 1.2e-9) < 1e-12 else stored(offset)
    result = window_end_check.figures(window_end_check.hits(bench(twice), VDD), VDD, 0.7 * VDD, MEMORY_F, BITLINE_F)
    assert result["last_hit_before_fall_ps"] == pytest.approx(197.5, abs=STEP * 1e12)


def test_no_crossing_or_no_gate_fails():
    with pytest.raises(WaveformError):
        window_end_check.figures(window_end_check.hits(bench(lambda offset: 0.0), VDD), VDD, 0.7 * VDD, MEMORY_F, BITLINE_F)
    with pytest.raises(WaveformError):
        window_end_check.hits(bench(gate_falls=False), VDD)


def test_missing_and_garbled_tables_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert window_end_check.main() == 1
    (tmp_path / "window_end.txt").write_text("time xcol.gate\n0 0\n1e-9 nan\n2e-9 0\n")
    assert window_end_check.main() == 1
    assert "Error" in capsys.readouterr().out
