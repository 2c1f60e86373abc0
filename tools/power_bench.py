#!/usr/bin/env python3
"""Active power at one corner, from two decks: the column with the co-simulated logic, and the
logic's two netlists alone, driven by the same ports and the column's replayed outputs."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import command_bench  # noqa: E402
import waveform  # noqa: E402
from command_bench import BenchError  # noqa: E402

# One microsecond of exposure with a read: 20 triggers, of which the read shuts out the last four,
# so 16 windows, 8 detections, a read and a frame.
T_FROM = 650e-9
T_TO = 1650e-9
T_END = 1650e-9
# Full gating: the 14 trigger periods before the read, every one a window, with 7 detections.
FULL_TO = 1350e-9

# ports, as times in ns; the first request comes 525 ns after the reset's release at 15 ns
RESET = [(2, 15)]
FRAMES = [(540, 560), (1610, 1630)]
READS = [(1400, 1410)]
# one detection a pixel in the measured microsecond, 8 ns into every second window from 700 ns
PHOTONS = [708, 808, 908, 1008, 1108, 1208, 1308, 1358]
# clk rises 1.3 ns after the 10 ns grid, so no clock edge lands on a source's corner
CLOCK_DELAY_NS = 1.3

# column outputs replayed into the logic deck
REPLAYED = ("win", "hit", "samp")

# The logic's netlists cost about 0.6 s of one core a nanosecond at tt, so the logic deck skips
# what repeats. It starts at LOGIC_START in exposure, set by .ic, which the column deck's frame
# at 540 ns has reached by then, and leaves out CUT_FROM to CUT_TO of steady exposure, which is
# six repeats of the 100 ns from IDLE_FROM to CUT_FROM (two trigger periods) that it does simulate.
LOGIC_START = 640e-9
IDLE_FROM = 650e-9
CUT_FROM = 750e-9
CUT_TO = 1350e-9
IDLE_REPEATS = round((CUT_TO - CUT_FROM) / (CUT_FROM - IDLE_FROM))

# flop states in exposure: every flop clear except the last exit step, the exposing job and the
# request gate
EXPOSE_STATE = {"xao": {"step3": 1}, "xsw": {"job1": 1, "job2": 1, "accepting": 1}}
FLOP_CELLS = {"sg13g2_dfrbpq_1"}

# the column's inputs and their wires, as each logic output sees them
OUTPUT_LOADS_FF = {
    **{f"code{i}": 10 for i in range(6)},
    "en": 5, "rst_b": 20, "pre_b": 5, "sae": 10,
    **{f"rsel{i}": 5 for i in range(8)},
    "dout": 10, "dvalid": 10, "busy": 10, "cal_err": 10,
}

FAILURE_PATTERNS = command_bench.FAILURES + (
    re.compile(r"time reversal", re.I),
    re.compile(r"^\S+\s*=\s*failed", re.I | re.M),
)


def pulse_pwl(pulses_ns, high, edge_ns=0.1):
    """A PWL text for pulses given as (rise, fall) pairs in ns, with edges centred on each time."""
    half = edge_ns / 2
    points = ["0 0"]
    last = 0.0
    for rise, fall in pulses_ns:
        if rise - half <= last or fall <= rise + edge_ns:
            raise BenchError(f"pulse ({rise}, {fall}) ns overlaps the one before it")
        points += [f"{rise - half:.4f}n 0", f"{rise + half:.4f}n {high}",
                   f"{fall - half:.4f}n {high}", f"{fall + half:.4f}n 0"]
        last = fall + half
    return "pwl(" + " ".join(points) + ")"


def inverted_pwl(pulses_ns, high, edge_ns=0.1):
    """As pulse_pwl, for a line that rests high and pulses low."""
    half = edge_ns / 2
    points = [f"0 {high}"]
    for fall, rise in pulses_ns:
        points += [f"{fall - half:.4f}n {high}", f"{fall + half:.4f}n 0",
                   f"{rise - half:.4f}n 0", f"{rise + half:.4f}n {high}"]
    return "pwl(" + " ".join(points) + ")"


def replay_pwl(time, values, level, high, edge=0.1e-9):
    """A PWL that redraws a logic waveform: each crossing of level becomes an edge of the given
    length, centred on the crossing. Crossings closer than two edges apart are a glitch and are
    dropped in pairs, so the replayed line keeps the waveform's settled levels."""
    if len(time) < 2 or len(time) != len(values):
        raise BenchError("waveform too short to replay")
    rises = waveform.crossings(time, values, level, rising=True)
    falls = waveform.crossings(time, values, level, rising=False)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    kept = []
    for moment, state in edges:
        if kept and moment - kept[-1][0] < 2 * edge:
            kept.pop()
            continue
        kept.append((moment, state))
    start = 1 if values[0] > level else 0
    points = [(0.0, start * high)]
    state = start
    for moment, new in kept:
        if new == state:
            continue
        points.append((moment - edge / 2, state * high))
        points.append((moment + edge / 2, new * high))
        state = new
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in points) + ")"


def logic_time(moment):
    """The logic deck's time for a moment of the column deck, outside the cut stretch."""
    if moment < LOGIC_START or CUT_FROM < moment < CUT_TO:
        raise BenchError(f"{moment * 1e9:g} ns is not simulated by the logic deck")
    if moment <= CUT_FROM:
        return moment - LOGIC_START
    return moment - LOGIC_START - (CUT_TO - CUT_FROM)


def cut_waveform(time, values):
    """The samples the logic deck replays, on its own time axis."""
    kept_time, kept_values = [], []
    for moment, value in zip(time, values):
        if LOGIC_START <= moment < CUT_FROM or moment >= CUT_TO:
            kept_time.append(logic_time(moment))
            kept_values.append(value)
    return kept_time, kept_values


def composed_charge(idle, tail):
    """Charge over the measured microsecond: the idle stretch it simulates, its repeats in the
    cut, and the simulated tail with the read and the frame."""
    return idle * (1 + IDLE_REPEATS) + tail


def flop_states(netlist_text, instance, wanted, vdd):
    """.ic lines that put every flop of a logic netlist in a state: the slave latch of the kit's
    dfrbpq holds Q on net5 and its complement on net2. A flop of another kind is an error."""
    lines = []
    seen = set()
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        cell = words[-1]
        if re.match(r"sg13g2_(s?df|dl[hl])", cell):
            if cell not in FLOP_CELLS:
                raise BenchError(f"flop {words[0]} is a {cell}, whose state the bench cannot set")
            q = words[1]
            value = wanted.get(q, 0)
            seen.add(q)
            lines.append(f".ic v({instance}.{words[0]}.net5)={value * vdd:g} "
                         f"v({instance}.{words[0]}.net2)={(1 - value) * vdd:g}")
    missing = set(wanted) - seen
    if missing:
        raise BenchError(f"no flop drives {', '.join(sorted(missing))} in {instance}")
    if not lines:
        raise BenchError(f"no flop found for {instance}")
    return "\n".join(lines)


def parse_measures(text, names):
    """Values of .meas lines 'name = value' for the names asked; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not match:
            raise BenchError(f"measure {name} missing from the log")
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"measure {name} is {match.group(1)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"measure {name} is not finite")
        found[name] = value
    return found


def check_log(text, deck):
    command_bench.check_log(text, deck, FAILURE_PATTERNS)


def supply_power_uw(currents, volts):
    """Power drawn from sources, in uW. A source's current is negative while it delivers power."""
    if set(currents) != set(volts):
        raise BenchError("every supply current needs its voltage")
    return sum(-currents[name] * volts[name] for name in currents) * 1e6


def subckts_missing_from(netlist_text, files):
    """The .subckt blocks of the level-above files that the netlist does not hold, without their
    own .include lines (the netlist brings the leaf cells)."""
    have = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    blocks = []
    for path in files:
        text = Path(path).read_text()
        for match in re.finditer(r"^\s*\.subckt\s+(\S+).*?^\s*\.ends\b[^\n]*", text, re.M | re.S | re.I):
            if match.group(1).lower() not in have:
                blocks.append(match.group(0))
    if not blocks and not have:
        raise BenchError("no subcircuit found")
    return "\n\n".join(blocks)


def read_strobes(path, vdd, start, stop):
    """dvalid pulses from start to stop: the read must have run in the deck."""
    table = waveform.read_table(path)
    rises = waveform.crossings(waveform.column(table, "time"), waveform.column(table, "dvalid"),
                               vdd / 2, rising=True)
    return sum(1 for moment in rises if start <= moment <= stop)


def count_windows(path, vdd, start, stop):
    """Windows opened from start to stop, as rising edges of win."""
    table = waveform.read_table(path)
    rises = waveform.crossings(waveform.column(table, "time"), waveform.column(table, "win"),
                               vdd / 2, rising=True)
    return sum(1 for moment in rises if start <= moment < stop)


def run_deck(directory, name, text):
    return command_bench.run_deck(directory, name, text, FAILURE_PATTERNS)


def stimulus(vdd):
    """Sources shared by both decks: reset, requests, trig and ref, all through 200 Ohm."""
    return f"""vrst rst_s 0 {inverted_pwl(RESET, vdd)}
rrst rst_s rst_n 200
vframe frame_s 0 {pulse_pwl(FRAMES, vdd)}
rframe frame_s frame 200
vread read_s 0 {pulse_pwl(READS, vdd)}
rread read_s read 200
vcal cal_s 0 0
rcal cal_s cal 200
vpd pd_s 0 0
rpd pd_s pd 200
* trig and ref from the end of the wake-up hold-off, which ignores them
vtrig trig_s 0 pulse(0 {vdd} 500n 0.1n 0.1n 5n 50n)
rtrig trig_s trig 200
vref ref_s 0 pulse(0 {vdd} 505n 0.1n 0.1n 5n 50n)
rref ref_s ref 200
"""


def column_deck(header, netlist, root, vdd):
    wrappers = subckts_missing_from(Path(netlist).read_text(),
                                    [root / "cells/kiln_strip.sp", root / "cells/kiln_column.sp"])
    cosim = (root / "benches/logic_cosim.sp").read_text().replace("$ROOT", str(root))
    photons = "\n".join(
        f"vph{i} ph{i} 0 pwl(0 0 {t - 0.1}n 0 {t}n 1 {t + 0.2}n 1 {t + 0.3}n 0)\n"
        f"xspad{i} cath{i} anode ph{i} spad" for i, t in enumerate(PHOTONS))
    # d_osc rises 5 ns into its period at phase 0, and 1 ns earlier for every 36 degrees
    phase = (5.0 - CLOCK_DELAY_NS) * 36.0
    return f"""kiln-gate active power, column share: the column with the co-simulated logic
.include {header}
.include {netlist}
{wrappers}
.include {root}/benches/spad.sp
.include {root}/benches/iref_source.sp
{cosim}

vdd vdd 0 {{vdd}}
vddh vddh 0 {{vddh}}
* the co-simulated logic's output drivers, whose share comes from the logic deck
vddc vddc 0 {{vdd}}
vanode anode 0 -12
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {{vdd}}
xiref iref vdd vddb iref_source
vvref vref_s 0 {{0.7*vdd}}
rvref vref_s vref 1k

* clk as a digital event stream into the co-simulated logic
vclkctl clkctl 0 1
aclk clkctl d_clk clock100
.model clock100 d_osc(cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase={phase:.1f} rise_delay=10p fall_delay=10p)
{stimulus(vdd)}
xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 hit samp win vdd vddh 0 kiln_column
xlogic d_clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vddc 0 kiln_logic_core
xw_dout dout 0 cparasitic c=10f
xw_dvalid dvalid 0 cparasitic c=10f
xw_busy busy 0 cparasitic c=10f
xw_err cal_err 0 cparasitic c=10f
{photons}

.control
save i(vdd) i(vddh) win hit samp dvalid
run
set wr_singlescale
set wr_vecnames
wrdata column_outputs.txt win hit samp dvalid
quit
.endc
* the largest step of every co-simulated column deck; at 1 ns, with the charge tolerance of the
* configuration, this deck stopped at tt 18.8 ns after a trigger, as the window latch cleared
.tran 2n {T_END * 1e9:g}n 0 0.5n
.meas tran i_vdd avg i(vdd) from={T_FROM * 1e9:g}n to={T_TO * 1e9:g}n
.meas tran i_vddh avg i(vddh) from={T_FROM * 1e9:g}n to={T_TO * 1e9:g}n
.meas tran i_vdd_full avg i(vdd) from={T_FROM * 1e9:g}n to={FULL_TO * 1e9:g}n
.meas tran i_vddh_full avg i(vddh) from={T_FROM * 1e9:g}n to={FULL_TO * 1e9:g}n
.end
"""


def logic_stimulus(vdd):
    """The port sources of stimulus(), on the logic deck's time axis."""
    frames = [(logic_time(a * 1e-9) * 1e9, logic_time(b * 1e-9) * 1e9) for a, b in FRAMES
              if a * 1e-9 >= LOGIC_START]
    reads = [(logic_time(a * 1e-9) * 1e9, logic_time(b * 1e-9) * 1e9) for a, b in READS]
    ref_delay = (55e-9 - LOGIC_START) % 50e-9
    return f"""vrst rst_s 0 {vdd}
rrst rst_s rst_n 200
vframe frame_s 0 {pulse_pwl(frames, vdd)}
rframe frame_s frame 200
vread read_s 0 {pulse_pwl(reads, vdd)}
rread read_s read 200
vcal cal_s 0 0
rcal cal_s cal 200
vpd pd_s 0 0
rpd pd_s pd 200
vref ref_s 0 pulse(0 {vdd} {ref_delay * 1e9:g}n 0.1n 0.1n 5n 50n)
rref ref_s ref 200
"""


def logic_deck(header, root, vdd, replay, states):
    logic = root / "build/logic"
    loads = "\n".join(f"xl_{port} {port} 0 cparasitic c={ff}f" for port, ff in OUTPUT_LOADS_FF.items())
    replayed = "\n".join(f"v{name} {name}_s 0 {replay[name]}\nr{name} {name}_s {name} 200"
                         for name in REPLAYED)
    clock_delay = (CLOCK_DELAY_NS * 1e-9 - LOGIC_START) % 10e-9
    idle = (logic_time(IDLE_FROM) * 1e9, logic_time(CUT_FROM) * 1e9)
    tail = (logic_time(CUT_TO) * 1e9, logic_time(T_TO) * 1e9)
    measures = "\n".join(
        f".meas tran q_{part}_{source} integ i(v{source}) from={start:g}n to={stop:g}n"
        for part, (start, stop) in (("idle", idle), ("tail", tail))
        for source in ("always", "switched"))
    return f"""kiln-gate active power, logic share: both parts' netlists, clk free-running at the port
.include {header}
.include {logic}/sg13g2_stdcell.spice
.include {logic}/kiln_logic_ao.sp
.include {logic}/kiln_logic_sw.sp

* Each part on a source of its own. The switched part sits on vdd here, not behind the header:
* with the header, ngspice stopped with 'timestep too small' at reltol=1e-3, and at 1e-4 the deck
* took more than ten minutes. The header adds under 3% of drop and its shifter does not switch.
valways valways 0 {{vdd}}
vswitched vswitched 0 {{vdd}}

vclk clk_s 0 pulse(0 {{vdd}} {clock_delay * 1e9:g}n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 200
{logic_stimulus(vdd)}
* the column's outputs, as the column deck drew them
{replayed}

xao clk rst_n pd search t0 t1 t2 t3 t4 t5 load eload
+ s_en s_frame_reset s_precharge s_rsel0 s_rsel1 s_rsel2 s_rsel3 s_rsel4 s_rsel5 s_rsel6 s_rsel7 s_sae s_dout s_dvalid s_ready
+ sleep sw_rst_n code0 code1 code2 code3 code4 code5 en rst_b pre_b
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err valways 0 kiln_logic_ao
xsw clk sw_rst_n cal read frame ref samp hit win search t0 t1 t2 t3 t4 t5 load eload
+ s_en s_frame_reset s_precharge s_rsel0 s_rsel1 s_rsel2 s_rsel3 s_rsel4 s_rsel5 s_rsel6 s_rsel7 s_sae s_dout s_dvalid s_ready
+ vswitched 0 kiln_logic_sw
xl_sleep sleep 0 cparasitic c=20f
{loads}

* exposure: the exposing job, awake, nothing pending
{states}

.control
save i(valways) i(vswitched) dvalid
tran 2n {logic_time(T_TO) * 1e9:g}n
set wr_singlescale
set wr_vecnames
wrdata logic_outputs.txt dvalid
quit
.endc
{measures}
.end
"""


def main():
    try:
        header, netlist, directory, vdd, vddh = command_bench.environment("SIGNOFF_VDD", "SIGNOFF_VDDH")
        root = Path.cwd()

        column_log = run_deck(directory, "power_column", column_deck(header, netlist, root, vdd))
        column = parse_measures(column_log, ["i_vdd", "i_vddh", "i_vdd_full", "i_vddh_full"])
        column_uw = supply_power_uw({"vdd": column["i_vdd"], "vddh": column["i_vddh"]},
                                    {"vdd": vdd, "vddh": vddh})
        column_full_uw = supply_power_uw({"vdd": column["i_vdd_full"], "vddh": column["i_vddh_full"]},
                                         {"vdd": vdd, "vddh": vddh})

        strobes = read_strobes(directory / "column_outputs.txt", vdd, T_FROM, T_TO)
        if strobes != 8:
            raise BenchError(f"column deck: {strobes} dvalid pulses in the measured microsecond, not 8")
        windows = count_windows(directory / "column_outputs.txt", vdd, T_FROM, T_TO)
        full_windows = count_windows(directory / "column_outputs.txt", vdd, T_FROM, FULL_TO)
        if full_windows != 14:
            raise BenchError(f"column deck: {full_windows} windows before the read, not 14")
        table = waveform.read_table(directory / "column_outputs.txt")
        replay = {}
        for name in REPLAYED:
            time, values = cut_waveform(waveform.column(table, "time"), waveform.column(table, name))
            replay[name] = replay_pwl(time, values, vdd / 2, vdd)

        states = "\n".join(flop_states((root / "build/logic" / f"kiln_logic_{part}.sp").read_text(),
                                       f"x{part}", EXPOSE_STATE[f"x{part}"], vdd)
                           for part in ("ao", "sw"))
        logic_log = run_deck(directory, "power_logic", logic_deck(header, root, vdd, replay, states))
        names = [f"q_{part}_{source}" for part in ("idle", "tail") for source in ("always", "switched")]
        charge = parse_measures(logic_log, names)
        strobes = read_strobes(directory / "logic_outputs.txt", vdd,
                               logic_time(CUT_TO), logic_time(T_TO))
        if strobes != 8:
            raise BenchError(f"logic deck: {strobes} dvalid pulses in the read, not 8")
        period = T_TO - T_FROM
        currents = {source: composed_charge(charge[f"q_idle_{source}"], charge[f"q_tail_{source}"]) / period
                    for source in ("always", "switched")}
        logic_uw = supply_power_uw(currents, {"always": vdd, "switched": vdd})
        # the idle stretch is two trigger periods of exposure, which full gating repeats
        idle = {source: charge[f"q_idle_{source}"] / (CUT_FROM - IDLE_FROM) for source in ("always", "switched")}
        logic_full_uw = supply_power_uw(idle, {"always": vdd, "switched": vdd})
        always_on_uw = supply_power_uw({"always": currents["always"]}, {"always": vdd})
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1

    print(f"column_uw = {column_uw:.3f}")
    print(f"logic_uw = {logic_uw:.3f}")
    print(f"always_on_uw = {always_on_uw:.3f}")
    print(f"power_uw = {column_uw + logic_uw:.3f}")
    print(f"windows = {windows}")
    print(f"full_gating_uw = {column_full_uw + logic_full_uw:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
