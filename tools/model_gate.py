#!/usr/bin/env python3
"""Gate-delay model against the transistors at one corner, from block runs at the same corner."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kiln_model import gate  # noqa: E402

sys.path.insert(0, str(ROOT / "tools"))
import command_bench  # noqa: E402
from command_bench import BenchError  # noqa: E402

# The stage law comes from two codes near the ends of the range, and neither is one of the codes
# that the model is compared at.
STAGE_CODES = (8, 56)
COMPARED_CODES = (0, 32, 63)

# Largest step of every transient. Against a 10 ps step it moves the delays by at most 3.1 ps at tt
# and 0.9 ps at ss_cold, and 25 ps already moves code 0 by 5.5 ps at tt.
MAX_STEP = "20p"

# Sampler balance by bisection on the data edge, from +-150 ps about the clock edge down to 1.2 ps.
BISECTION_SPAN = 150e-12
BISECTION_STEPS = 8

# The DAC's output is the whole current of the starving diode xnb.
DAC_CURRENT = "@n.xgen.xnb.nsg13_lv_nmos[ids]"

FAILURE_PATTERNS = command_bench.FAILURES + (
    re.compile(r"\bfailed\b", re.I),
    re.compile(r"no such vector", re.I),
)

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def check_log(text, deck):
    command_bench.check_log(text, deck, FAILURE_PATTERNS)


def parse_values(text, names, deck):
    return command_bench.parse_values(text, names, deck, VALUE)


def nodesets(log):
    """.nodeset lines for every node of the first 'Initial Transient Solution' table in an
    ngspice log. Branch currents are left out; a missing or garbled table is an error."""
    lines = log.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
        rule = next(i for i in range(start, len(lines)) if lines[i].split()[:2] == ["----", "-------"])
    except StopIteration:
        raise BenchError("the log holds no initial transient solution") from None
    found = []
    for line in lines[rule + 1:]:
        words = line.split()
        if not words:
            break
        if len(words) != 2:
            raise BenchError(f"initial solution: {line.strip()!r}")
        name, value = words
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"initial solution: {value!r} for {name}") from None
        if not math.isfinite(number):
            raise BenchError(f"initial solution: {name} is not finite")
        if "#" not in name:
            found.append(f".nodeset v({name})={number:g}")
    if len(found) < 10:
        raise BenchError("the initial transient solution lists no nodes")
    return "\n".join(found)


def run_deck(directory, name, text):
    return command_bench.run_deck(directory, name, text, FAILURE_PATTERNS)


def code_bits(code, vdd):
    """alter lines that put a code on the trim sources."""
    gate.check_code(code)
    return "\n".join(f"alter vbit{bit} dc = {vdd if code >> bit & 1 else 0}"
                     for bit in range(gate.BITS))


def generator(vdd, code):
    """The gate generator on its supplies and the chip's bias block, every control through
    200 Ohm. Reset holds the window latch clear through the operating point and lets go before
    trig rises at 0.5 ns."""
    bits = "\n".join(f"vbit{bit} bit{bit}s 0 {vdd if code >> bit & 1 else 0}\n"
                     f"rbit{bit} bit{bit}s trim{bit} 200" for bit in range(gate.BITS))
    return f"""vdd vdd 0 {{vdd}}
vddh vddh 0 {{vddh}}
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {{vdd}}
xiref iref vdd vddb iref_source

vtrig trigs 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
rtrig trigs trig 200
ven ens 0 {{vdd}}
ren ens en 200
vpd pds 0 0
rpd pds pd 200
vrst rsts 0 pwl(0 0 0.2n 0 0.3n {{vdd}})
rrst rsts rst_n 200
{bits}

xgen trig en trim0 trim1 trim2 trim3 trim4 trim5 pd rst_n iref arm_hb off_h vq gate vcas win vdd vddh 0 kiln_gate_gen
"""


def column(vdd):
    """The generator with eight loaded pixels, 160 um of each line, the replica beyond pixel 7 and
    the sampler on its return wire. ref stays low: the sampler only loads the replica here."""
    pixels = "\n".join(f"x{i} vq arm_hb off_h vcas gate c{i} vdd vddh 0 loaded_pixel" for i in range(8))
    return f"""{generator(vdd, STAGE_CODES[1])}
{pixels}
.subckt loaded_pixel vq arm_hb off_h vcas gate cath vdd vddh vss
xpix cath vq arm_hb off_h vcas gate vdd vss vdd vdd vddh vss kiln_pixel
cj cath vss 20f
.ends loaded_pixel

xwvq vq 0 cparasitic c=24f
xwarm arm_hb 0 cparasitic c=24f
xwoff off_h 0 cparasitic c=24f
xwvcas vcas 0 cparasitic c=24f
xwgate gate 0 cparasitic c=24f

xrep vq arm_hb off_h vcas rep vdd vddh 0 kiln_replica
xwrep rep 0 cparasitic c=51f
vref refs 0 0
rref refs ref 200
xsamp rep ref samp vdd 0 kiln_sampler
"""


# The lines carry their wires and the column's gates as lumped loads on the generator alone. The
# tap switches the level shifter only after the edge that the stage deck measures, so they never
# reach it.
LINE_LOADS = """xwarm arm_hb 0 cparasitic c=60f
xwoff off_h 0 cparasitic c=40f
xwvq vq 0 cparasitic c=40f
xwgate gate 0 cparasitic c=30f
xwvcas vcas 0 cparasitic c=24f
"""


def edge_measures(vdd, vddh, tag, stage):
    """Edges of one run, from trig at the pin; with stage, also the arming tap and the replica."""
    lines = [f"meas tran t_trig when v(trig)={vdd / 2:g} rise=1",
             f"meas tran t_cath when v(c7)={vddh / 2:g} rise=1"]
    if stage:
        lines += [f"meas tran t_q when v(xgen.q)={vdd / 2:g} rise=1",
                  f"meas tran t_tap when v(xgen.sarm)={vdd / 2:g} rise=1",
                  f"meas tran t_sense when v(xrep.senseb)={vdd / 2:g} fall=1",
                  f"let front_s_{tag} = t_q - t_trig",
                  f"let stage_s_{tag} = t_tap - t_q",
                  f"let back_s_{tag} = t_cath - t_tap",
                  f"let lag_s_{tag} = t_sense - t_cath",
                  f"print front_s_{tag} stage_s_{tag} back_s_{tag} lag_s_{tag}"]
    lines += [f"let delay_s_{tag} = t_cath - t_trig", f"print delay_s_{tag}", "destroy all"]
    return "\n".join(lines)


def stage_deck(header, netlist, vdd):
    """The DAC's output at codes 0 and 1 and at both stage codes, and the arming tap at the
    first stage code, on the generator alone."""
    code, high = STAGE_CODES
    return f"""kiln-gate gate model: DAC current and the arming tap, gate generator alone
.include {header}
.include {netlist}
.include {ROOT}/benches/iref_source.sp

{generator(vdd, 0)}
{LINE_LOADS}
.save v(trig) v(xgen.q) v(xgen.sarm)
.control
op
let i_code0 = {DAC_CURRENT}
print i_code0
{code_bits(1, vdd)}
op
let i_code1 = {DAC_CURRENT}
print i_code1
{code_bits(high, vdd)}
op
let i_code{high} = {DAC_CURRENT}
print i_code{high}
{code_bits(code, vdd)}
op
let i_code{code} = {DAC_CURRENT}
print i_code{code}
destroy all
stop when v(xgen.sarm) > {0.8 * vdd:g}
tran {MAX_STEP} 12n 0 {MAX_STEP}
meas tran t_trig when v(trig)={vdd / 2:g} rise=1
meas tran t_q when v(xgen.q)={vdd / 2:g} rise=1
meas tran t_tap when v(xgen.sarm)={vdd / 2:g} rise=1
let stage_s_code{code} = t_tap - t_q
print stage_s_code{code}
quit
.endc
.end
"""


def column_deck(header, netlist, vdd, vddh):
    """The second stage code on the whole column: the stage, the fixed part on the generator's
    own nodes and the replica's lag. Its log lists the operating point that seeds the later
    column deck."""
    code = STAGE_CODES[1]
    return f"""kiln-gate gate model: fixed part and the arming tap on the column
.include {header}
.include {netlist}
.include {ROOT}/benches/iref_source.sp

{column(vdd)}
* With its clock low the sampler's output latch holds, and the operating point leaves it balanced
* at mid-rail unless it is held in a state.
.ic v(samp)=0 v(xsamp.qb)={vdd}

.save v(trig) v(c7) v(xgen.q) v(xgen.sarm) v(xrep.senseb)
.control
stop when v(c7) > {0.85 * vddh:g}
tran {MAX_STEP} 12n 0 {MAX_STEP}
{edge_measures(vdd, vddh, f"code{code}", True)}
quit
.endc
.end
"""


def compare_deck(header, netlist, vdd, vddh, operating_point):
    """The transistor delay at the compared codes."""
    runs = []
    for code in COMPARED_CODES:
        runs += [code_bits(code, vdd), f"tran {MAX_STEP} 12n 0 {MAX_STEP}",
                 edge_measures(vdd, vddh, f"code{code}", False)]
    runs = "\n".join(runs)
    return f"""kiln-gate gate model: the transistor delay at codes {', '.join(map(str, COMPARED_CODES))}
.include {header}
.include {netlist}
.include {ROOT}/benches/iref_source.sp

{column(vdd)}
* the column's own operating point at code {STAGE_CODES[1]}, as a first guess
{operating_point}

.save v(trig) v(c7)
.control
stop when v(c7) > {0.85 * vddh:g}
{runs}
quit
.endc
.end
"""


def step_deck(header, netlist, vdd, code):
    """The DAC's output at a code and the next one up, on the generator alone."""
    return f"""kiln-gate gate model: DAC step at code {code}
.include {header}
.include {netlist}
.include {ROOT}/benches/iref_source.sp

{generator(vdd, code)}
{LINE_LOADS}
.control
op
let i_step_low = {DAC_CURRENT}
print i_step_low
{code_bits(code + 1, vdd)}
op
let i_step_high = {DAC_CURRENT}
print i_step_high
quit
.endc
.end
"""


def sampler_deck(header, netlist, vdd):
    """The sampler's balance point by bisection on the data edge, which comes through a copy of
    the replica's output buffer and the return wire. The offset is taken at the buffer's input,
    where the replica's sense node sits, against ref at the sampler's pin."""
    edge = 1.45e-9
    return f"""kiln-gate gate model: sampler offset
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}

* the first clock edge loads q high with data high, the second decides
vclk clks 0 pwl(0 0 0.2n 0 0.3n {{vdd}} 0.8n {{vdd}} 0.9n 0 1.4n 0 1.5n {{vdd}})
rclk clks clk 200
xwc clk 0 cparasitic c=10f

vdin dins 0 pwl(0 {vdd} 1.4n {vdd} 1.5n 0)
rdin dins din 200
xd1n dmid din 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p dmid din vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n d dmid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2p d dmid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwd d 0 cparasitic c=51f

xs d clk q vdd 0 kiln_sampler
* next stage: one flip-flop input of the logic
xwq q 0 cparasitic c=3f

.save v(din) v(clk) v(q)
.control
* q high at the end means the data edge came after the decision point
let lo = {-BISECTION_SPAN:g}
let hi = {BISECTION_SPAN:g}
let seen_early = 0
let seen_late = 0
let offset_lo = 0
let offset_hi = 0
let k = 0
while k < {BISECTION_STEPS}
  let mid = (lo + hi) / 2
  let fall_from = {edge - 0.05e-9:g} + mid
  let fall_to = fall_from + 0.1e-9
  set fromv = "$&fall_from"
  set tov = "$&fall_to"
  alter @vdin[pwl] = [ 0 {vdd} $fromv {vdd} $tov 0 ]
  tran 10p 3n 0 10p
  meas tran q_end find v(q) at=2.95n
  meas tran t_data when v(din)={vdd / 2:g} fall=1
  meas tran t_clock when v(clk)={vdd / 2:g} rise=2
  if q_end > {vdd / 2:g}
    let hi = mid
    let offset_hi = t_data - t_clock
    let seen_late = 1
  else
    let lo = mid
    let offset_lo = t_data - t_clock
    let seen_early = 1
  end
  let k = k + 1
end
let sampler_offset_s = (offset_lo + offset_hi) / 2
let sampler_bracketed = seen_early * seen_late
print sampler_offset_s sampler_bracketed
quit
.endc
.end
"""


def build_model(stage, column_values):
    """The model's parameters from the generator-alone and column calibration decks."""
    low, high = STAGE_CODES
    fixed_current, unit_current = gate.dac_parameters(stage["i_code0"], stage["i_code1"])
    exponent = gate.stage_exponent(stage[f"i_code{low}"], stage[f"stage_s_code{low}"],
                                   stage[f"i_code{high}"], column_values[f"stage_s_code{high}"])
    fixed_delay = column_values[f"front_s_code{high}"] + column_values[f"back_s_code{high}"]
    return gate.GateModel(fixed_current=fixed_current, unit_current=unit_current,
                          reference_current=stage[f"i_code{low}"],
                          reference_delay=stage[f"stage_s_code{low}"],
                          exponent=exponent, fixed_delay=fixed_delay)


def figures(model, trim, transistor, step_lsb):
    """The printed figures, in the units that their names carry."""
    modelled = {code: model.delay(code) for code in COMPARED_CODES}
    error_pct, _ = gate.agreement(modelled, transistor)
    lines = [("gate_error_pct", error_pct, 3)]
    for code in COMPARED_CODES:
        lines += [(f"model_ns_code{code}", modelled[code] * 1e9, 4),
                  (f"transistor_ns_code{code}", transistor[code] * 1e9, 4)]
    lines += [("search_code", trim.code, 0),
              ("lsb_ps", trim.lsb * 1e12, 1),
              ("trimmed_error_ps", trim.error * 1e12, 1),
              ("quantisation_ps", trim.quantisation * 1e12, 1),
              ("sampler_offset_ps", trim.sampler_offset * 1e12, 1),
              ("replica_lag_ps", trim.replica_lag * 1e12, 1),
              ("dac_step_lsb", step_lsb, 3),
              ("dac_step_ps", trim.dac_step * 1e12, 1),
              ("untrimmed_error_ps", gate.untrimmed_error(model) * 1e12, 1),
              ("i_fixed_ua", model.fixed_current * 1e6, 4),
              ("i_unit_na", model.unit_current * 1e9, 3),
              ("stage_exponent", model.exponent, 4),
              (f"i_ua_code{STAGE_CODES[0]}", model.reference_current * 1e6, 4),
              (f"stage_ns_code{STAGE_CODES[0]}", model.reference_delay * 1e9, 4),
              ("fixed_ns", model.fixed_delay * 1e9, 4)]
    return "\n".join(f"{name} = {value:.{digits}f}" for name, value, digits in lines)


def main():
    try:
        header, netlist, directory, vdd, vddh = command_bench.environment("SIGNOFF_VDD", "SIGNOFF_VDDH")
        low, high = STAGE_CODES

        log = run_deck(directory, "model_gate_stage", stage_deck(header, netlist, vdd))
        names = ["i_code0", "i_code1", f"i_code{low}", f"i_code{high}", f"stage_s_code{low}"]
        stage = parse_values(log, names, "model_gate_stage")

        log = run_deck(directory, "model_gate_column", column_deck(header, netlist, vdd, vddh))
        names = [f"{name}_code{high}" for name in ("front_s", "stage_s", "back_s", "lag_s")]
        column_values = parse_values(log, names, "model_gate_column")
        operating_point = nodesets(log)

        log = run_deck(directory, "model_gate_sampler", sampler_deck(header, netlist, vdd))
        sampler = parse_values(log, ["sampler_offset_s", "sampler_bracketed"], "model_gate_sampler")
        if sampler["sampler_bracketed"] != 1:
            raise BenchError(f"the sampler did not turn within {BISECTION_SPAN * 1e12:g} ps of its clock")

        model = build_model(stage, column_values)
        replica_lag = column_values[f"lag_s_code{high}"]
        searched = gate.search_code(model, gate.loop_threshold(sampler["sampler_offset_s"], replica_lag))
        step_code = min(searched, gate.CODES - 2)

        log = run_deck(directory, "model_gate_step", step_deck(header, netlist, vdd, step_code))
        step = parse_values(log, ["i_step_low", "i_step_high"], "model_gate_step")

        log = run_deck(directory, "model_gate_compare",
                       compare_deck(header, netlist, vdd, vddh, operating_point))
        compared = parse_values(log, [f"delay_s_code{code}" for code in COMPARED_CODES],
                                "model_gate_compare")

        step_lsb = gate.dac_step_error(step["i_step_low"], step["i_step_high"], model.unit_current)
        trim = gate.trim(model, sampler["sampler_offset_s"], replica_lag, step_lsb)
        transistor = {code: compared[f"delay_s_code{code}"] for code in COMPARED_CODES}
        text = figures(model, trim, transistor, step_lsb)
    except (BenchError, gate.ModelError, OSError) as error:
        print(f"model_gate: {error}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
