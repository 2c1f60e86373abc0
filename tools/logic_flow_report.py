"""Figures of the logic flow: route violations and worst slack of each part, then over both."""

import argparse
import fnmatch
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# findings of check_setup, as logic_flow_sta.tcl lists them
FINDINGS = (
    "unconstrained_endpoint",
    "no_input_delay",
    "no_output_delay",
    "multiple_clock",
    "no_clock",
    "loop",
    "generated_clock",
    "unannotated_driver",
)

# findings that a full false path in the SDC may excuse
EXCUSABLE = ("unconstrained_endpoint", "no_input_delay", "no_output_delay")

NUMBERS = ("endpoints", "setup_slack_ns", "hold_slack_ns", "antenna_violations")

LINE = re.compile(r"^(\w+) = (.+)$")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def read_sta_report(path, corner):
    """One corner's report from logic_flow_sta.tcl, as numbers and lists of findings."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing timing report {path}")
    values = {}
    findings = {kind: [] for kind in FINDINGS}
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{index}: cannot read '{line}'")
        key, value = match.groups()
        if key in findings:
            findings[key].append(value.strip())
        elif key in values:
            raise ReportError(f"{path}:{index}: {key} given twice")
        else:
            values[key] = value.strip()

    if values.get("corner") != corner:
        raise ReportError(f"{path}: corner is {values.get('corner')}, expected {corner}")
    report = {"findings": findings}
    for key in NUMBERS:
        if key not in values:
            raise ReportError(f"{path}: no {key}")
        report[key] = number(values[key], f"{path}: {key}")
    for kind in FINDINGS:
        key = f"{kind}_count"
        if key not in values:
            raise ReportError(f"{path}: no {key}")
        if number(values[key], f"{path}: {key}") != len(findings[kind]):
            raise ReportError(f"{path}: {key} is {values[key]} but {len(findings[kind])} are listed")
    if report["endpoints"] < 1:
        raise ReportError(f"{path}: no timing endpoint")
    return report


def count_route_violations(path):
    """Violations left in the detailed router's final report; an empty report means none."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing detailed-route report {path}")
    count = 0
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif count == 0 or not line[0].isspace():
            raise ReportError(f"{path}:{index}: cannot read '{line}'")
    return count


def sdc_commands(text):
    """The SDC's commands, with continued lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    for line in joined.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            yield line


def false_path_names(sdc_text):
    """Port and pin patterns that a full false path names (one given -setup or -hold is partial)."""
    names = []
    for command in sdc_commands(sdc_text):
        words = command.split()
        if words[0] != "set_false_path" or "-setup" in words or "-hold" in words:
            continue
        for group in re.findall(r"\[get_(?:ports|pins)\s+(?:-\w+\s+)*\{?([^\]}]*)\}?\]", command):
            names.extend(group.split())
    return names


def unexcused(findings, excused_names):
    left = []
    for kind in FINDINGS:
        for name in findings[kind]:
            if kind in EXCUSABLE and any(fnmatch.fnmatchcase(name, pattern) for pattern in excused_names):
                continue
            left.append(f"{kind} {name}")
    return left


def part_figures(part, directory, sdc):
    """One part's figures from its folder (route_drc.rpt, sta_slow.txt, sta_fast.txt)."""
    directory = Path(directory)
    sdc = Path(sdc)
    if not sdc.is_file():
        raise ReportError(f"missing constraints {sdc}")
    excused_names = false_path_names(sdc.read_text())

    drc = count_route_violations(directory / "route_drc.rpt")
    figures = {}
    antenna = 0
    unconstrained = 0
    for corner in CORNERS:
        report = read_sta_report(directory / f"sta_{corner}.txt", corner)
        left = unexcused(report["findings"], excused_names)
        if left:
            raise ReportError(f"{part} at {corner}: not constrained and not named as an exception: "
                              + ", ".join(left))
        figures[f"setup_slack_{corner}_ns"] = report["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = report["hold_slack_ns"]
        antenna = max(antenna, int(report["antenna_violations"]))
        unconstrained = max(unconstrained, len(report["findings"]["unconstrained_endpoint"]))
    figures["route_violations"] = drc + antenna
    figures["unconstrained_endpoints"] = unconstrained
    return figures


def worst_of(parts):
    """The locked figures: violations added over the parts, and the least slack of any part."""
    if not parts:
        raise ReportError("no part")
    worst = {"route_violations": sum(figures["route_violations"] for figures in parts.values())}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            name = f"{check}_slack_{corner}_ns"
            worst[name] = min(figures[name] for figures in parts.values())
    return worst


FIGURE_ORDER = ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                "setup_slack_fast_ns", "hold_slack_fast_ns")


def format_figures(parts):
    lines = []
    for part, figures in parts.items():
        for name in FIGURE_ORDER + ("unconstrained_endpoints",):
            lines.append(f"{part}_{name} = {format_value(figures[name])}")
    worst = worst_of(parts)
    for name in FIGURE_ORDER:
        lines.append(f"{name} = {format_value(worst[name])}")
    return lines


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", nargs=3, action="append", required=True,
                        metavar=("NAME", "FOLDER", "SDC"))
    args = parser.parse_args(argv)
    try:
        parts = {name: part_figures(name, folder, sdc) for name, folder, sdc in args.part}
        lines = format_figures(parts)
    except ReportError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
