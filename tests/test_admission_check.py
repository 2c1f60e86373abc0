import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import admission_check  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.2
VDDH = 3.3
PERIOD = 50e-9
DELAY = 4.3e-9
STEP = 10e-12


def step_wave(time, turns, start):
    """A level that starts at start and toggles at each turn, with 20 ps edges."""
    values = []
    for moment in time:
        level = start
        for turn in turns:
            if moment >= turn + 10e-12:
                level = 1 - level
            elif moment > turn - 10e-12:
                share = (moment - turn + 10e-12) / 20e-12
                level = level + (1 - 2 * level) * share
                break
        values.append(level)
    return values


def bench(periods, strays=()):
    """Table of a bench run. periods: (en start level, en turns from the edge, arming delay or None)."""
    stop = len(periods) * PERIOD
    time = [index * STEP for index in range(int(stop / STEP))]
    trig_turns, en_turns, arm_turns = [], [], []
    level = periods[0][0]
    for number, (start, turns, delay) in enumerate(periods):
        edge = 10e-9 + number * PERIOD
        trig_turns += [edge, edge + 5e-9]
        if start != level:
            en_turns.append(edge - 25e-9)
            level = start
        for offset in turns:
            en_turns.append(edge + offset)
            level = 1 - level
        if delay is not None:
            arm_turns += [edge + delay, edge + delay + 12e-9]
    for moment in strays:
        arm_turns += [moment, moment + 12e-9]
    arm_turns.sort()
    return {
        "time": time,
        "trig": [VDD * value for value in step_wave(time, trig_turns, 0)],
        "en": [VDD * value for value in step_wave(time, en_turns, periods[0][0])],
        "c7": [VDDH * value for value in step_wave(time, arm_turns, 0)],
    }


def judge(table):
    return admission_check.figures(*admission_check.windows(
        table["time"], table["trig"], table["en"], table["c7"], VDD, VDDH))


REFERENCE = (1, [], DELAY)


def test_late_window_and_clean_refusal():
    periods = [REFERENCE, REFERENCE, REFERENCE, (0, [-1e-9], DELAY), (0, [0.05e-9], DELAY + 120e-12),
               (0, [0.3e-9], None), (1, [4e-9], DELAY)]
    result = judge(bench(periods))
    assert result["reference_delay_ns"] == pytest.approx(4.3, abs=2e-3)
    assert result["worst_deviation_ps"] == pytest.approx(120, abs=3)
    assert result["worst_deviation_signed_ps"] > 0
    assert result["windows"] == 5
    assert result["windows_without_trig"] == 0
    assert result["missed_triggers"] == 0
    assert result["opened_with_en_low"] == 0


def test_worst_in_both_orders():
    for early, late in ((DELAY - 30e-12, DELAY + 70e-12), (DELAY + 70e-12, DELAY - 30e-12)):
        periods = [REFERENCE, REFERENCE, REFERENCE, (0, [0.0], early), (0, [0.0], late), REFERENCE]
        result = judge(bench(periods))
        assert result["worst_deviation_ps"] == pytest.approx(70, abs=3)
    periods = [REFERENCE, REFERENCE, REFERENCE, (0, [0.0], DELAY - 90e-12), (0, [0.0], DELAY + 20e-12), REFERENCE]
    assert judge(bench(periods))["worst_deviation_signed_ps"] == pytest.approx(-90, abs=3)


def test_stray_missed_and_wrongly_opened_windows():
    periods = [REFERENCE, REFERENCE, REFERENCE, (1, [], None), (0, [], DELAY), (0, [], None), REFERENCE]
    table = bench(periods, strays=[10e-9 + 5 * PERIOD - 2.2e-9])
    result = judge(table)
    assert result["missed_triggers"] == 1
    assert result["opened_with_en_low"] == 1
    assert result["windows_without_trig"] == 1


def test_too_few_references_fail():
    with pytest.raises(WaveformError):
        judge(bench([REFERENCE, (0, [0.0], DELAY), (0, [2e-9], None)]))


def test_missing_and_garbled_tables_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))
    assert admission_check.main() == 1
    (tmp_path / "admission.txt").write_text("time trig en c7\n0 0 0 0\n1e-9 0 x 0\n2e-9 0 0 0\n")
    assert admission_check.main() == 1
    (tmp_path / "admission.txt").write_text("time trig en\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    assert admission_check.main() == 1
    assert "Error" in capsys.readouterr().out


def test_whole_run_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDH", str(VDDH))
    table = bench([REFERENCE, REFERENCE, REFERENCE, (0, [0.1e-9], DELAY + 40e-12)])
    names = ["time", "trig", "en", "c7"]
    lines = [" ".join(names)] + [" ".join(f"{table[name][index]:.6e}" for name in names)
                                 for index in range(len(table["time"]))]
    (tmp_path / "admission.txt").write_text("\n".join(lines) + "\n")
    assert admission_check.main() == 0
    out = capsys.readouterr().out
    assert "worst_deviation_ps = 40" in out
    assert "missed_triggers = 0" in out


def test_first_window_after_idle_is_given_apart():
    periods = [REFERENCE, REFERENCE, REFERENCE, (0, [4e-9], None), (1, [], DELAY + 35e-12),
               (0, [0.0], DELAY + 8e-12)]
    result = judge(bench(periods))
    assert result["first_after_idle_ps"] == pytest.approx(35, abs=3)
    assert result["worst_deviation_ps"] == pytest.approx(8, abs=3)
    assert result["reference_delay_ns"] == pytest.approx(4.3, abs=2e-3)
