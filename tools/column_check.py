#!/usr/bin/env python3
"""Figures of the column bench: bit errors, windows opened and the worst bitline margin."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, column, crossings, read_table, value_at  # noqa: E402

EXPECTED = Path(__file__).resolve().parent.parent / "tests/cases/column_expected.txt"


def expected_bits(path=EXPECTED):
    rows = [line.strip() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or any(len(row) != 8 or set(row) - {"0", "1"} for row in rows):
        raise WaveformError(f"{path} must hold rows of eight 0s and 1s")
    return [int(bit) for row in rows for bit in row]


def figures(table, expected, vdd):
    """errors counts wrong, missing and extra bits. The margin is taken at each sae rising edge."""
    time = column(table, "time")
    half = vdd / 2
    strobes = crossings(time, column(table, "dvalid"), half)
    ends = crossings(time, column(table, "dvalid"), half, rising=False)
    read = []
    for start in strobes:
        stop = next((end for end in ends if end > start), time[-1])
        read.append(int(value_at(time, column(table, "dout"), (start + stop) / 2) > half))
    errors = sum(got != want for got, want in zip(read, expected)) + abs(len(read) - len(expected))

    senses = crossings(time, column(table, "sae"), half)
    margins = []
    for moment, want in zip(senses, expected):
        difference = value_at(time, column(table, "bl"), moment) - value_at(time, column(table, "vref"), moment)
        margins.append(-difference if want else difference)
    if len(senses) != len(expected):
        errors += abs(len(senses) - len(expected))
    windows = len(crossings(time, column(table, "gate"), half))
    return {"errors": errors, "bits_read": len(read), "windows": windows,
            "bl_margin_mv": 1e3 * min(margins) if margins else float("nan")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        result = figures(read_table(folder / "column.txt"), expected_bits(), vdd)
    except WaveformError as error:
        print(f"Error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
