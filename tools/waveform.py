"""Reading ngspice wrdata tables and timing edges in them."""

import math
from pathlib import Path


class WaveformError(Exception):
    """The table is missing, empty or garbled."""


def read_table(path):
    """{column name: [values]} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    if name.lower() not in table:
        raise WaveformError(f"no column {name}; there are {', '.join(table)}")
    return table[name.lower()]


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """The value at a moment, by linear interpolation."""
    if not time or moment < time[0] or moment > time[-1]:
        raise WaveformError(f"{moment:g} s lies outside the waveform")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]
