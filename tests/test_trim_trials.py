import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import trim_trials  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.2
CODES = [32, 48, 40, 44, 46, 47]


def search(points_per_trial, codes=CODES, trial_s=300e-9, start=550e-9, bit_skew=0.0, busy_falls=True):
    """Rows of a search: cal rises at start, each trial holds its code for trial_s at its own density."""
    rows = []
    for moment in (0.0, start - 1e-9):
        rows.append((moment, 0.0, 0.0, 32))
    for number, (points, code) in enumerate(zip(points_per_trial, codes)):
        first = start + number * trial_s
        for step in range(points):
            moment = first + step * trial_s / points
            rows.append((moment, VDD if number == 0 and step < 2 else 0.0, VDD, code))
            if bit_skew and step == 0 and number > 0:
                # one bit of the new code arrives a little after the others
                rows.append((moment + bit_skew, 0.0, VDD, code))
                rows[-2] = (moment, 0.0, VDD, code ^ (code & -code))
    end = start + len(points_per_trial) * trial_s
    rows.append((end + 1e-9, 0.0, 0.0 if busy_falls else VDD, codes[len(points_per_trial) - 1]))
    rows.append((end + 100e-9, 0.0, 0.0 if busy_falls else VDD, codes[len(points_per_trial) - 1]))
    rows.sort(key=lambda row: row[0])
    return rows


def table_of(rows):
    table = {"time": [], "cal": [], "busy": []}
    for index in range(6):
        table[f"code{index}"] = []
    for moment, cal, busy, code in rows:
        table["time"].append(moment)
        table["cal"].append(cal)
        table["busy"].append(busy)
        for index in range(6):
            table[f"code{index}"].append(VDD if code >> index & 1 else 0.0)
    return table


def run(rows):
    table = table_of(rows)
    return trim_trials.trials(table["time"], table["cal"], table["busy"], trim_trials.decode(table, VDD), VDD)


def write(folder, rows, bits=trim_trials.WINDOW_EDGE_BITS):
    lines = ["time cal busy code0 code1 code2 code3 code4 code5"]
    table = table_of(rows)
    for index in range(len(table["time"])):
        lines.append(" ".join(f"{table[name][index]:.6e}" for name in lines[0].split()))
    (folder / "trim.txt").write_text("\n".join(lines) + "\n")
    write_read(folder / "read.txt", synthetic_read(bits))


def synthetic_read(bits, bl_hit=0.45, bl_empty=1.2):
    """A read of the given bits after one window: 20 ns a row, sae at 5 ns, dvalid from 10 to 20 ns."""
    rows = [(0.0, 0, 0, 0, VDD, 0.84, 0.0), (9e-9, 0, 0, 0, VDD, 0.84, 0.0), (11e-9, 0, 0, 0, VDD, 0.84, VDD),
            (25e-9, 0, 0, 0, VDD, 0.84, VDD), (27e-9, 0, 0, 0, VDD, 0.84, 0.0)]
    for row, bit in enumerate(bits):
        base = 20e-9 * row + 100e-9
        bl = bl_hit if bit else bl_empty
        for offset, sae, dvalid in ((0.0, 0, 0), (4.9e-9, 0, 0), (5.1e-9, VDD, 0), (9.9e-9, VDD, 0),
                                    (10.1e-9, 0, VDD), (19.9e-9, 0, VDD)):
            rows.append((base + offset, bit * VDD, dvalid, sae, bl, 0.84, 0.0))
    return rows


def write_read(path, rows):
    path.write_text("time dout dvalid sae bl vref gate\n"
                    + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_points_and_codes_of_each_trial():
    found = run(search([100, 120, 140, 160, 900, 200]))
    assert [points for *_, points in found] == [100, 120, 140, 160, 900, 200]
    assert [code for _, _, code, _ in found] == CODES
    assert found[0][0] == pytest.approx(549.5e-9, abs=1e-10)
    assert found[2][0] - found[1][0] == pytest.approx(300e-9, abs=1e-10)


def test_a_late_bit_does_not_make_a_trial():
    found = run(search([100, 100, 100, 100, 100, 100], bit_skew=20e-12))
    assert len(found) == 6
    assert [code for _, _, code, _ in found] == CODES


def test_worst_trial_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for points, worst in (([100, 100, 100, 100, 100, 700], 700), ([700, 100, 100, 100, 100, 100], 700)):
        write(tmp_path, search(points))
        assert trim_trials.main() == 0
        printed = capsys.readouterr().out
        assert f"worst_trial_points = {worst}" in printed
        assert f"trial1_points = {points[0]}" in printed


def test_search_that_never_ends_fails():
    with pytest.raises(WaveformError, match="did not end"):
        run(search([100] * 6, busy_falls=False))


def test_missing_trial_fails():
    with pytest.raises(WaveformError, match="5 trials"):
        run(search([100] * 5))


def test_missing_or_garbled_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_trials.main() == 1
    assert "missing" in capsys.readouterr().out
    (tmp_path / "trim.txt").write_text("time cal busy code0 code1 code2 code3 code4 code5\n0 0 0 0 0 0 0 0 x\n1 0 0 0 0 0 0 0\n")
    assert trim_trials.main() == 1
    assert "Error" in capsys.readouterr().out


def test_final_code_one_clock_before_busy_falls():
    rows = search([100] * 6)
    end = rows[-2][0]
    rows.append((end - 10e-9, 0.0, VDD, 46))
    rows.sort(key=lambda row: row[0])
    found = run(rows)
    assert len(found) == 6
    assert found[-1][2] == 47


def test_window_edge_read_counts_a_stored_late_photon(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, search([100] * 6))
    assert trim_trials.main() == 0
    printed = capsys.readouterr().out
    assert "window_edge_errors = 0" in printed
    # hit at 0.45 V leaves 390 mV under 0.84 V, empty pixel 7 at 1.2 V leaves 360 mV over it
    assert "window_edge_margin_mv = 360" in printed
    # pixel 7 stored the photon after gate fell, and pixel 3 lost its hit at 14 ns
    write(tmp_path, search([100] * 6), bits=[1, 1, 1, 0, 1, 1, 1, 1])
    assert trim_trials.main() == 0
    assert "window_edge_errors = 2" in capsys.readouterr().out


def test_missing_read_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, search([100] * 6))
    (tmp_path / "read.txt").unlink()
    assert trim_trials.main() == 1
    assert "missing" in capsys.readouterr().out
