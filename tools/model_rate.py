#!/usr/bin/env python3
"""Rate-recovery model at one corner, on parameters from two short block decks at that corner."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kiln_model import dark, dead_time, droop, rate  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import command_bench  # noqa: E402
from command_bench import BenchError  # noqa: E402

DECKS = ("model_rate_gate", "model_rate_strip")
BENCH_MODELS = ("benches/spad.sp", "benches/iref_source.sp", "benches/bitline_loads.sp")

GATE_MEASURES = ("arm_delay_ns", "armed_time_ns", "gate_open_ns")
STRIP_MEASURES = ("dead_time_ns", "hit_start_v", "hit_end_v", "empty_start_v", "empty_end_v",
                  "leak_time_ns", "mem_hit_read_v", "mem_empty_read_v", "bl_hit_v", "bl_empty_v",
                  "hit_row0_v", "hit_row1_v")

# Eight rows at two 10 ns clocks each follow the frame's last window, so the last row read has
# held its bit for the exposure and the read.
READ_TIME = 160e-9

FAILURE_PATTERNS = command_bench.FAILURES + (
    re.compile(r"simulation interrupted", re.I),
    re.compile(r"^\s*\S+\s*=\s*failed", re.I | re.M),
    re.compile(r"^\s*\.meas\b.*\bfailed", re.I | re.M),
)


def check_log(text, deck):
    command_bench.check_log(text, deck, FAILURE_PATTERNS)


def parse_measures(text, names, deck):
    return command_bench.parse_values(text, names, deck)


def strip_probes(deck_text, netlist_text):
    """Point the deck's probes xstrip.xpixN.NET at the strip that the netlist holds. The
    extracted strip is flat, with its inner nets named xpixN_NET."""
    strip = re.search(r"^\s*\.subckt\s+kiln_strip\b.*?^\s*\.ends\b", netlist_text, re.M | re.S | re.I)
    if not strip:
        raise BenchError("the netlist holds no kiln_strip")
    body = strip.group(0)
    flat = re.search(r"\bxpix\d_\w+", body) is not None

    def point(match):
        pixel, net = match.group(1), match.group(2)
        if flat:
            if not re.search(rf"\bxpix{pixel}_{net}\b", body):
                raise BenchError(f"the extracted strip has no net xpix{pixel}_{net}")
            return f"xstrip.xpix{pixel}_{net}"
        if not re.search(rf"^\s*xpix{pixel}\s", body, re.M | re.I):
            raise BenchError(f"the strip has no instance xpix{pixel}")
        return match.group(0)

    return re.sub(r"xstrip\.xpix(\d)\.(\w+)", point, deck_text)


def compose(deck_text, header, netlist):
    """The deck's own text behind its title, with the corner's header, the netlist and the
    benches' stand-ins for the SPAD and the bias block."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a deck needs its title line first")
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT / path}" for path in BENCH_MODELS]
    return "\n".join([lines[0], *includes, *lines[1:]]) + "\n"


def run_deck(directory, name, text):
    return command_bench.run_deck(directory, name, text, FAILURE_PATTERNS)


def memory_from_strip(measured, vdd):
    """The droop model's memory node from the strip deck's levels and read."""
    time = measured["leak_time_ns"] * 1e-9
    share = droop.share_from_read(measured["mem_hit_read_v"], measured["bl_hit_v"], vdd)
    return droop.Memory(
        vdd=vdd, share=share,
        hit_start=measured["hit_start_v"],
        hit_current=droop.current_from_levels(measured["hit_start_v"], measured["hit_end_v"], time),
        empty_start=measured["empty_start_v"],
        empty_current=droop.current_from_levels(measured["empty_start_v"], measured["empty_end_v"], time))


def strip_read_errors(measured, vdd):
    """Bits that the strip deck's own read got wrong: row 0 holds a hit, row 1 is empty."""
    return int(measured["hit_row0_v"] < vdd / 2) + int(measured["hit_row1_v"] > vdd / 2)


def rate_tag(applied):
    return f"{applied:g}".replace(".", "p")


def main():
    try:
        header, netlist, directory, vdd, temp = command_bench.environment("SIGNOFF_VDD", "SIGNOFF_TEMP")
        netlist_text = Path(netlist).read_text()

        gate_text = (ROOT / "benches/model_rate_gate.sp").read_text()
        gate_log = run_deck(directory, "model_rate_gate", compose(gate_text, header, netlist))
        gate = parse_measures(gate_log, GATE_MEASURES, "model_rate_gate")

        strip_text = strip_probes((ROOT / "benches/model_rate_strip.sp").read_text(), netlist_text)
        strip_log = run_deck(directory, "model_rate_strip", compose(strip_text, header, netlist))
        strip = parse_measures(strip_log, STRIP_MEASURES, "model_rate_strip")

        armed = gate["armed_time_ns"] * 1e-9
        blind = strip["dead_time_ns"] * 1e-9
        if armed <= 0 or blind <= 0:
            raise BenchError(f"armed time {armed * 1e9:g} ns and dead time {blind * 1e9:g} ns must be positive")

        memory = memory_from_strip(strip, vdd)
        hold = rate.WINDOWS * rate.GATE_PERIOD + READ_TIME
        hit_flip, empty_flip = memory.flip_probabilities(hold)
        column = rate.Column(armed_time=armed, dead_time=blind, dark_rate=dark.dark_count_rate(temp),
                             hit_flip=hit_flip, empty_flip=empty_flip)
        if dead_time.reaches_next_window(column.dead_time, column.armed_time, column.period):
            raise BenchError("the dead time reaches into the next window, which the model leaves out")

        results = rate.sweep(column)
        worst, worst_at = rate.worst_error([e for _, e, _ in results], [r.applied for r, _, _ in results])
        at_one = next(run for run, _, _ in results if run.applied == 1.0)
        arrival = at_one.applied / (rate.WINDOWS * armed) + column.dark_rate
    except (BenchError, ValueError, OSError) as error:
        print(f"model_rate: {error}", file=sys.stderr)
        return 1

    print(f"rate_error_pct = {worst:.4f}")
    print(f"worst_applied_rate = {worst_at:g}")
    for run, estimate, sigma in results:
        tag = rate_tag(run.applied)
        print(f"estimate_{tag} = {estimate:.6g}")
        print(f"error_pct_{tag} = {rate.error_pct(estimate, run.applied):.4f}")
        print(f"sigma_pct_{tag} = {sigma / run.applied * 100:.4f}")
    print(f"dark_cps = {column.dark_rate:.6g}")
    print(f"dark_probability_window = {dark.dark_probability(column.dark_rate, armed):.4e}")
    print(f"dark_per_frame = {column.dark_per_frame:.4e}")
    print(f"armed_time_ns = {gate['armed_time_ns']:.4f}")
    print(f"arm_delay_ns = {gate['arm_delay_ns']:.4f}")
    print(f"dead_time_ns = {strip['dead_time_ns']:.4f}")
    print(f"dead_time_loss_pct = {dead_time.loss_fraction(arrival, armed, blind) * 100:.4f}")
    print(f"dead_time_loss_mc_pct = {(1 - at_one.photon_avalanches / at_one.photons) * 100:.4f}")
    print(f"hit_rise_mv_per_us = {memory.hit_current / memory.capacitance * 1e-3:.4f}")
    print(f"empty_fall_mv_per_us = {-memory.empty_current / memory.capacitance * 1e-3:.4f}")
    print(f"hit_current_pa = {memory.hit_current * 1e12:.4f}")
    print(f"empty_current_pa = {memory.empty_current * 1e12:.4f}")
    print(f"share_ratio = {memory.share:.4f}")
    print(f"hit_margin_mv = {memory.hit_margin(hold) * 1e3:.2f}")
    print(f"empty_margin_mv = {memory.empty_margin(hold) * 1e3:.2f}")
    print(f"hit_error_log10 = {memory.hit_error_log10(hold):.1f}")
    print(f"empty_error_log10 = {memory.empty_error_log10(hold):.1f}")
    print(f"read_flips = {sum(run.flips for run, _, _ in results)}")
    print(f"strip_read_errors = {strip_read_errors(strip, vdd)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
