import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from column_check import expected_bits, figures  # noqa: E402
from waveform import WaveformError, crossings, read_table, value_at  # noqa: E402

VDD = 1.2
VREF = 0.84


def synthetic(bits, bl_hit=0.45, bl_empty=1.2, gates=2):
    """A read of the given bits: one 20 ns row each, sae at 5 ns, dvalid 10 to 20 ns, dout held over dvalid."""
    rows = []
    for row, bit in enumerate(bits):
        base = 20e-9 * row + 100e-9
        bl = bl_hit if bit else bl_empty
        for offset, sae, dvalid in ((0.0, 0, 0), (4.9e-9, 0, 0), (5.1e-9, VDD, 0), (9.9e-9, VDD, 0),
                                    (10.1e-9, 0, VDD), (19.9e-9, 0, VDD)):
            rows.append((base + offset, bit * VDD, dvalid, sae, bl, VREF, 0.0))
    for window in range(gates):
        start = 10e-9 + 40e-9 * window
        rows[:0] = [(start - 1e-9, 0, 0, 0, VDD, VREF, 0.0), (start + 1e-9, 0, 0, 0, VDD, VREF, VDD)]
    rows.sort()
    return rows


def write(path, rows, header="time dout dvalid sae bl vref gate"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_clean_read(tmp_path):
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    result = figures(read_table(write(tmp_path / "a.txt", synthetic(bits))), bits, VDD)
    assert result["errors"] == 0
    assert result["bits_read"] == 8
    assert result["windows"] == 2
    # hit at 0.45 V against 0.84 V leaves 390 mV, empty at 1.2 V leaves 360 mV
    assert result["bl_margin_mv"] == pytest.approx(360.0, abs=0.5)


def test_one_wrong_bit_and_a_missing_row(tmp_path):
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    wrong = [1, 0, 0, 1, 0, 0, 1, 0]
    assert figures(read_table(write(tmp_path / "a.txt", synthetic(wrong))), bits, VDD)["errors"] == 1
    assert figures(read_table(write(tmp_path / "b.txt", synthetic(bits[:7]))), bits, VDD)["errors"] == 2


def test_margin_takes_the_worse_side_in_either_order(tmp_path):
    bits = [1, 0] * 4
    low_hit = figures(read_table(write(tmp_path / "a.txt", synthetic(bits, bl_hit=0.70, bl_empty=1.2))), bits, VDD)
    low_empty = figures(read_table(write(tmp_path / "b.txt", synthetic(bits, bl_hit=0.45, bl_empty=0.94))), bits, VDD)
    assert low_hit["bl_margin_mv"] == pytest.approx(140.0, abs=0.5)
    assert low_empty["bl_margin_mv"] == pytest.approx(100.0, abs=0.5)


def test_swapped_sense_reads_negative_margin(tmp_path):
    bits = [1, 0, 1, 0, 1, 0, 1, 0]
    inverted = [1 - bit for bit in bits]
    result = figures(read_table(write(tmp_path / "a.txt", synthetic(inverted))), bits, VDD)
    assert result["errors"] == 8
    assert result["bl_margin_mv"] < -300


def test_crossings_and_interpolation():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert crossings(time, values, 0.5) == [0.5, 2.5]
    assert crossings(time, values, 0.5, rising=False) == [1.5]
    assert value_at(time, values, 0.25) == pytest.approx(0.25)
    with pytest.raises(WaveformError):
        value_at(time, values, 4.0)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "none.txt")
    garbled = tmp_path / "g.txt"
    garbled.write_text("time dout\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(WaveformError):
        read_table(garbled)
    short = tmp_path / "s.txt"
    short.write_text("time dout\n0 0 0\n1e-9 1\n2e-9 1\n")
    with pytest.raises(WaveformError):
        read_table(short)
    rows = [row[:6] for row in synthetic([1] * 8)]
    table = read_table(write(tmp_path / "n.txt", rows, header="time dout dvalid sae bl vref"))
    with pytest.raises(WaveformError):
        figures(table, [1] * 8, VDD)


def test_expected_file_is_checked(tmp_path):
    good = tmp_path / "e.txt"
    good.write_text("# rows\n10110010\n")
    assert expected_bits(good) == [1, 0, 1, 1, 0, 0, 1, 0]
    bad = tmp_path / "f.txt"
    bad.write_text("1011001\n")
    with pytest.raises(WaveformError):
        expected_bits(bad)
