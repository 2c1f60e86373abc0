"""Shared by the command benches: signoff's environment, ngspice runs and reading their logs."""

import math
import os
import re
import subprocess
from pathlib import Path

# signs of a run that went wrong, in every bench; each bench adds its own
FAILURES = (
    re.compile(r"^\s*error", re.I | re.M),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
)

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    pass


def check_log(text, deck, patterns):
    """Raise on the first line of an ngspice log that matches one of the patterns."""
    for pattern in patterns:
        match = pattern.search(text)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise BenchError(f"{deck}: {line.strip()}")


def parse_values(text, names, deck, pattern=VALUE):
    """The values printed as 'name = number' for the names asked. A missing, repeated or
    unreadable one is an error."""
    found = {}
    for match in pattern.finditer(text):
        name = match.group(1).lower()
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{deck}: {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{deck}: {name} reads {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return found


def run_deck(directory, name, text, patterns):
    """Write a deck, run it in batch mode in the folder, and return its checked log."""
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}")
    check_log(output, name, patterns)
    return output


def environment(*numbers):
    """The header, the netlist, the run's folder and the named numbers (SIGNOFF_VDD and so on)
    that signoff sets for a command."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", *numbers)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["SIGNOFF_DIR"]), *(float(os.environ[name]) for name in numbers))
