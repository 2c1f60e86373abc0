# kiln-gate datasheet

kiln-gate is a hard macro in IHP SG13G2: one time-gated SPAD column of eight pixels, each with a
one-bit dynamic memory, for a gated-ranging chip that fires the column at up to 20 MHz, reads it once
a frame and powers it down between bursts. Each pixel arms its SPAD only inside a window that opens
5.0 ns after the trigger at the farthest pixel and stays open for 10.7 to 12.6 ns. A detection inside the
window discharges a 72 fF MIM storage node, and a precharged bitline carries the stored bit to a
latch sense amplifier. The window comes from a current-starved delay line with a 6-bit current trim,
and a binary search against a reference edge sets the trim through a replica front end at the far
end of the column, so the edge lands within ±150 ps of 5.0 ns at every corner.

The SPADs are outside the macro. In every bench a SPAD is a 20 fF junction, a 12 V breakdown source
and a 1 kOhm series resistance, fired by photon events, with its anode at -12 V, so the excess bias
equals vddh.

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) | logic, pixel front ends, memory |
| vddh | supply | 3.3 V (3.0 to 3.6 V) | SPAD excess bias, hv devices |
| cath[7:0] | analog | 0 to vddh | SPAD cathodes |
| iref | in | about 0.5 V | 10 uA reference current from the chip's bias block; the macro opens its path in power-down |
| vref | in | 0.7 vdd | sense amplifier reference |
| trig | in | vdd | starts a gate cycle while the logic admits it, 20 MHz at most |
| ref | in | vdd | trim reference edge, 5.0 ns after trig |
| clk | in | vdd | 100 MHz logic clock, free-running |
| rst_n | in | vdd | asynchronous reset, low active |
| cal | in | vdd | starts a trim search |
| frame | in | vdd | resets every memory and starts an exposure |
| read | in | vdd | ends the exposure and reads the column |
| pd | in | vdd | power-down |
| dout, dvalid | out | vdd | read data, one bit a row, and its strobe |
| busy | out | vdd | a job runs; also high from pd or reset until the wake-up hold-off ends (at most 480 ns after the release), and a request raised then is dropped |
| cal_err | out | vdd | the last search saw no ref decision and kept the code |
| code[5:0] | out | vdd | trim code, for test |

The logic inputs are sampled on clk's rising edge and may be asynchronous to it. trig and ref are
timed against each other, not against clk.

## Operation

After power-up the host pulses rst_n low. From the release the logic keeps busy
high through the wake-up hold-off, which lets iref's mirrors and vcas settle, and then drops it.

A trim search starts with a pulse on cal while trig and ref run. It makes six trials from the top
bit. Each sets a bit, waits for the DAC to settle, and arms a capture of the sampler's next decision,
which the logic takes only after a toggle from the ref domain has passed its synchroniser. The search
ends with busy falling and the code on code[5:0]. If no decision comes within four trigger periods,
the search keeps the code it had before and raises cal_err. The code is held through power-down, so
one search serves a whole burst while temperature and vdd stay near the values at which it ran. At
a held code the edge moves with both, so the host repeats the search after either has changed.

An exposure starts with a pulse on frame. The logic resets every memory with the triggers shut out,
then admits triggers. Each admitted trigger opens one window at every pixel, and any detection inside
it is stored as a low memory node. The gate generator latches en while trig is low and holds it from
trig's rising edge, so a trigger that meets en turning is admitted or refused whole and never opens
its window late. A pulse on read shuts triggers out again, lets a window in flight
finish, and reads the eight rows in 160 ns, two clocks a row: dout carries each row's bit (1 for a
hit) with a dvalid strobe, from row 0. The exposure stays closed until the next frame.

pd high (or rst_n low) isolates the switched logic and opens its header with no clock, so the host
may stop clk in the same cycle. Power-down ends any job and drops any pending request. After pd falls
the header closes on the first clock, the switched logic stays in reset while its rail settles, and
the wake-up hold-off follows, with busy high throughout. The host then starts a new exposure with
frame.

### One gate cycle at the farthest pixel

| Time after trig (ns) | Event |
|---|---|
| 0 | trig rises and the one-shot launches the delay line |
| about 4.5 | off_h falls and the cathode clamp lets go |
| 5.0 | arm_hb pulses low for about 1.1 ns and vq rises, so the cathode arms to vddh; this is the window's edge |
| about 5.2 | gate rises, launched only after the arm driver has turned on |
| about 16 | gate falls, the window ends and any pending recharge is cancelled |
| about 17 | off_h rises and vq falls, and the cathode is clamped to 0 V |
| 50 | next trigger at 20 MHz |

## Performance

Every figure in this section comes from one clean-clone run of `make test` (the CI's test command,
empty HOME) at commit 6197aa7 on 2026-12-21, measured by the benches through `signoff run`, unless
its line names another run. Wherever a bench holds the column or the strip, pixels 0 to 3 and the
sense amplifier are the extracted strip (Magic, capacitance only) and every other block is its
schematic with junction areas and estimated wire loads; "schematic" below means exactly that.
"Model" means the Python model on block simulations at the corner, and "routed" the logic's layout
from the kit's OpenROAD flow with its extracted parasitics. The worst value over the corners and
samples of each row is given, with where it occurred. In that run the column's configuration ends
SIGNOFF OPEN on the five items that signoff/pending lists (the wake deck's stop at ff_hot, which
leaves wake_up and wake_first_window unmeasured there, the margin under mismatch at ff_hot, full
gating and the droop derate), and the strip's SIGNOFF PASS.

**Accuracy.** Every deck runs with a charge tolerance of 1e-15 C (ngspice's own 1e-14 C is more
charge than any node of the column holds, and with it one window moved by up to 100 ps with the
placement of its time points), and the trim, wake and admission decks with 1e-16 C. The gate_step
bench holds an arming edge at those settings against half the step and a tenth of the tolerance:
0.71 ps at tt. The power bench at a tenth of its tolerance moved its figures by 0.2 uW.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Two eight-row patterns captured and read, typical | 0 bits | 0 | tt | schematic |
| The same at every corner | 0 bits | 0 | all five corners | schematic |
| The same under mismatch, 8 samples a corner | 0 bits | 0 in 40 of 40 runs | every corner | schematic |
| Gate opening delay at pixel 7, searched code | 4.85 to 5.15 ns | 4.922 to 5.032 ns | ss_cold, fs_hot | schematic |
| The same under mismatch | 4.85 to 5.15 ns | 5.007 to 5.044 ns | tt, 8 samples | schematic |
| The same with trig 2.5, 5.0 and 7.5 ns off the clock | 4.85 to 5.15 ns | 5.024 ns at each | tt | schematic |
| The same at ss, 1.08 V, 3.0 V, 105 C | 4.85 to 5.15 ns | 4.946 ns | ss_cold at 105 C | schematic |
| The same at ff, 1.32 V, 3.6 V, -40 C | 4.85 to 5.15 ns | 5.092 ns | ff_hot at -40 C | schematic |
| Margin: the searched edge at the five corners | 4.90 to 5.10 ns | 4.922 to 5.032 ns | ss_cold, fs_hot | schematic |
| Margin at ss, 105 C and at ff, -40 C | 4.90 to 5.10 ns | 4.946 and 5.092 ns | | schematic |
| Margin under mismatch, 4 samples at ss_cold and ff_hot | 4.90 to 5.10 ns | 4.936 to 5.109 ns, missed at ff_hot sample 1 (open) | ff_hot sample 1 | schematic |
| Arming edge at the decks' step and tolerance against half and a tenth | at most 10 ps | 0.71 ps | tt | schematic |
| Photons between arming and gate rising (5.2, 5.45, 5.6 ns) lost | 0 | 0 | every corner and both extra points | schematic |
| Window edges read through dout (hits at 5.2 to 5.6 ns and 14.0 ns stored, 4.6 ns and after the window not) | 0 bits | 0, with 336 mV of margin or more | every corner, and fs, 1.08 V, -40 C | schematic |
| A trigger against en turning: deviation of an admitted window | at most 10 ps | 6.28 ps | fs_hot | schematic |
| Windows with no trig edge, and trig edges with en high that open none | 0 | 0 and 0 | every corner | schematic |
| A photon 1 ns after gate falls stored | 0 | 0 | every corner | schematic |
| Wake-up from power-down to a gate within 150 ps of 5.0 ns | at most 1000 ns | 646.98 to 647.10 ns; ff_hot not measured (open) | four corners | schematic |
| First window after busy falls | -150 to +150 ps | -90 to +45 ps; ff_hot not measured (open) | ss_cold | schematic |
| Gate skew over the eight pixels, sigma (stretch) | at most 60 ps | 17.6 ps | tt sample 4 | schematic |
| Dead time, avalanche to re-arm at 90% of vddh | at most 15 ns (stretch 10 ns) | 5.36 ns | ss_cold | extracted strip |
| The same at ss, 1.08 V, 3.0 V, 105 C | at most 15 ns | 6.56 ns | ss_cold at 105 C | extracted strip |
| Hold-off and pulse-width nodes above vdd at a detection | at most 0.1 V | 0.023 V | fs_hot | schematic |
| Retention: hit and empty read right after 10 us of 20 MHz gating | 0 bits | 0 | ff_hot | extracted strip |
| Bitline margin against vref after those 10 us | at least 200 mV | 339 mV | ss_cold | extracted strip |
| Power-down current, vdd and vddh | at most 2 uA | 1.477 uA (always-on logic 0.84 uA) | ff_hot | schematic |
| Active power: 20 MHz gates, 1 Mcps a pixel, a read each microsecond (16 windows admitted) | at most 200 uW | 193.9 uW (logic 36.0 uW) | tt | schematic |
| Full gating: 20 windows in the microsecond, no read | at most 200 uW | 208.3 uW, missed (open) | tt | schematic |
| vdd_sw settled within the exit's reset count (margin) | at least 0 ns | 24.4 ns | ss_cold | schematic |
| Code and cal_err bits changed by a power-down exit and entry | 0 | 0 | ss_cold, ff_hot | schematic |
| Kit inverters at vdd_sw's droop against the 5% derate | at most 5% | 12.3%, missed (open) | ss at -40 C | kit cells |
| Rate recovered from ln(1/P0), 0.01 to 2 detections a frame | at most 3% | 0.93% | ff_hot | model |
| Model gate delay against the transistors, codes 0, 32 and 63 | at most 3% | 1.16% | sf_cold | model against schematic |
| Bench SPAD: fires, quenches, lets go near 100 uA, recovers, ignores a photon unarmed | known answers | 136 ps, 92.5 uA, 9.98 ns | tt | bench model |
| Logic testbench failures | 0 | 0 | RTL | RTL |
| Unknown outputs after reset | 0 | 0 | RTL | RTL |
| Route violations of both logic parts | 0 | 0 | both parts | routed |
| Setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.324 ns (slow), 0.827 ns (fast) | switched, always-on | routed |
| Hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.150 ns (slow), 0.123 ns (fast) | always-on | routed |

The strip's own configuration ends SIGNOFF PASS in the same run: zero DRC errors in the kit's deck
(density and antenna rules are not run), an LVS match of 162 devices and 22 ports, and the dead time
met on the extracted strip alone at every corner. The four planted faults are caught: a long
hold-off in the pixel (dead time at ss, 1.08 V, 105 C), the top DAC weight drawn at half its width
(model agreement at tt, 13.9%; 13.2 to 15.9% at the five corners when it was judged on the
locked row), a gate contact too close in the strip's layout (DRC),
and a reversed search decision in the logic (logic testbench).

Other figures printed by the benches in the same run:

| Figure | Value | Where | Bench, source |
|---|---|---|---|
| Worst bitline margin against vref in a read | 339 mV (381 mV at tt) | ss_cold sample 1 | column, schematic |
| Stored hit's rise after 10 us of gating | 81 mV | ff_hot | retention, extracted strip |
| Lead of arming over gate rising, worst pixel | 239 ps (fs_hot) to 532 ps (ss_cold sample 3) | | trim, schematic |
| Window width, gate high at the searched code | 10.68 ns (ff_hot sample 3) to 12.62 ns (fs_hot) | | trim, schematic |
| Column share of active power | 157.9 uW | tt | power, schematic |
| Logic share of active power (always-on part) | 36.0 uW (5.0 uW) | tt | power, logic netlists |
| Always-on logic's share of power-down current | 0.84 uA | ff_hot | pd_current, logic netlist |
| Margin of vdd_sw's settling within the reset count | 24.4 ns (ss_cold), 49.1 ns (ff_hot) | | power_switch, schematic |
| vdd_sw's lowest point after a running clock edge, under vdd | 35 mV (ss_cold), 53 mV (ff_hot) | | power_switch, schematic |

## Gate edge before and after trim

The gate delay is measured from trig at vdd/2 to pixel 7's cathode at vddh/2. Before trim the DAC
holds code 32, and the delay is that of the model_gate bench's transistor run at code 32 (gate
generator, eight loaded pixels, replica and sampler, schematic). After trim it is the trim bench's
delay at the code that the co-simulated search found, in the whole column. Both come from the run
named above.

| Corner | Code 32 (ns) | Error before trim (ps) | Searched code | After trim (ns) | Error after trim (ps) | One LSB (ps) | Window width (ns) |
|---|---|---|---|---|---|---|---|
| tt | 4.120 | -880 | 13 | 5.023 | +23 | 62.5 | 11.49 |
| ss_cold | 4.914 | -86 | 33 | 4.922 | -78 | 37.6 | 12.60 |
| ff_hot | 3.698 | -1302 | 8 | 5.006 | +6 | 86.6 | 10.90 |
| sf_cold | 4.169 | -831 | 14 | 4.939 | -61 | 56.8 | 10.69 |
| fs_hot | 4.371 | -629 | 19 | 5.032 | +32 | 59.7 | 12.62 |
| ss, 1.08 V, 3.0 V, 105 C | | | 42 | 4.946 | -54 | | 12.08 |
| ff, 1.32 V, 3.6 V, -40 C | | | 4 | 5.092 | +92 | | 10.68 |
| fs, 1.08 V, 3.0 V, -40 C | | | 17 | 4.989 | -11 | | 11.41 |
| tt, 8 mismatch samples | | | 12 to 14 | 5.007 to 5.044 | +7 to +44 | | 11.16 to 11.59 |
| ss_cold, 4 mismatch samples | | | 30 to 34 | 4.936 to 4.961 | -64 to -39 | | 12.02 to 12.49 |
| ff_hot, 4 mismatch samples | | | 6 to 8 | 5.017 to 5.109 | +17 to +109 | | 10.68 to 10.88 |

The LSB is the model's, at the code its own search finds. The error after trim has four parts: the quantisation
(the search keeps a bit while the edge is late, so it lands up to one LSB after its threshold), the
sampler's decision offset, the replica's lag behind pixel 7, and the DAC's step error. The model_gate
bench measures the last three on their blocks at every corner: the sampler's offset lies between
-9 and +17 ps, the replica's lag between -19 and +7 ps, and the step error at the searched code is
below 0.01 LSB. One LSB reaches 87 ps at ff_hot, so the landing there spans 5.006 to 5.109 ns over
the nominal run and four mismatch samples, and sample 1 misses the 5.10 ns of the margin row by
9 ps (signoff/pending); the trim's steps are uneven because the stage delay goes as the current to
the power -0.56 to -0.66, and a trim of the ramp capacitor instead of its current would give even
steps.

## Window's start and end of capture

The window_end bench holds the column at code 32 and steps photons on the schematic pixels 4 to 7:
40 ps photons from 0.4 ns before pixel 7's cathode crosses half of vddh to 0.3 ns after it, and
0.2 ns photons from 3.1 ns before gate falls to 1 ns after it, 100 ps apart near each edge. Each
memory is read against the level that shares the column's own bitline (44 to 46 fF, probed in the
same run) down to vref. The capture's start and end are the photon times at which the stored
level crosses that read level, and its width is their difference; the blur is the span of photon
times whose memory ends within 100 mV of that level. The bench's runs are those of the run named under Performance (schematic with the extracted
strip), with the end taken from gate's fall in the second window, as the deck's own first run
takes it, since the first window after the operating point closes about 60 ps later (the same
bench rerun after that change to its check, 2026-12-21). The trim bench's window_edges rows read
the same edges at the searched code through dout.

| Corner | Start of capture after trig (ns) | End of capture after trig (ns) | Capture width (ns) | Last stored hit before gate falls (ps) | Blur (ps) | Trig to gate falling (ns) |
|---|---|---|---|---|---|---|
| tt | 4.10 | 15.31 | 11.21 | 706 | 104 | 16.01 |
| ss_cold | 4.79 | 16.93 | 12.15 | 1143 | 186 | 18.08 |
| ff_hot | 3.58 | 14.40 | 10.82 | 532 | 67 | 14.93 |
| sf_cold | 4.14 | 14.38 | 10.24 | 945 | 157 | 15.32 |
| fs_hot | 4.26 | 16.70 | 12.44 | 605 | 78 | 17.30 |

The start is read on a 100 ps grid and interpolated between a full and an empty memory, so it
holds to about 50 ps. At code 32 the edge is not at 5.0 ns; the width is the figure that carries
over to the searched code, since both edges follow the same delay line. It is 10.2 to 12.4 ns
against the specification's 10 ns window. A hit 1 ns before gate falls reads empty at ss_cold
(150 mV on the wrong side), because the stack empties the memory in about 1.1 ns there; no row
asks for it, and the trim bench's hit 1 ns before the nominal end (14.0 ns) is stored at every
corner with 336 mV of margin or more.

## Sense amplifier

The sense amplifier is a StrongARM latch with an NMOS input pair, untrimmed. Its input devices' kick
onto the bitline is matched by a 17.3 fF MIM on its own copy of vref, sized for the column's bitline,
which measures 44.6 fF at the sense amplifier (bitline_cap bench, tt). The decision offset against
vref was measured under mismatch by the sense_amp bench, which holds the extracted strip with the
column's bitline load, sets the bitline through a switch in 3 mV steps from vref - 45 mV to
vref + 45 mV before sae, and reads the decision (schematic blocks with the extracted strip,
fixed-seed samples, `make offset`, 2026-12-21).

| Corner | Samples | Mean (mV) | Sigma (mV) | Range (mV) |
|---|---|---|---|---|
| tt | 30 | +1.8 | 8.8 | -19.7 to +19.6 |
| ss_cold | 15 of 30 | -1.9 | 10.3 | -21.3 to +17.5 |
| ff_hot | not rerun with the 17.3 fF reference | | | |

A positive offset means the latch reads a hit until the bitline is that far above vref. These runs predate the charge tolerance of the Accuracy paragraph above and the pixel's wider memory stack, and were not repeated. The ss_cold
run was stopped after 15 samples for time, and ff_hot was not rerun after the reference changed, so
the table is incomplete. The sigma at ss_cold is at the 10 mV of the read budget. With a hit near
0.45 V and an empty bitline at vdd, the column bench keeps more than 300 mV on both sides of vref
at every corner, about 30 times the offset's sigma.

## Window edge jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the window
edge's jitter is an estimate from .noise (benches/jitter.sp, `make jitter`). The edge follows one
slow node, the arming stage's MIM ramp, which the DAC's current discharges for about 3 ns before
the inverter after it switches. The bench holds a copy of that stage's starver with its switch on,
its drain at the inverter's threshold and its gate on the generator's own bias through a noiseless
follower, so the spectrum of its drain current holds the starver, the mirror, the DAC and the iref
source. The charge that noise adds over the ramp time T, the integral of S_i(f) (T sinc(fT))^2 from
1 kHz up, divided by the stage current, is the edge's jitter. Drift below 1 kHz is left to the trim,
which a burst can repeat. The arbiter's part is the input-referred noise of one of its NOR gates'
input devices at the switching point, averaged over the gate's own decision (the time from the
replica's edge to the arbiter's outputs splitting by half of vdd), for both inputs, over the slope
of the replica's edge. The bench holds reset through its operating point, so the bias is that of
the closed column between windows.

| Corner | Ramp time (ns) | Ramp current (uA) | Edge jitter (ps rms) | Arbiter (ps rms) | Search decision (ps rms) |
|---|---|---|---|---|---|
| tt | 2.92 | 3.93 | 8.9 | 0.20 | 8.9 |
| ss_cold | 2.85 | 3.55 | 8.8 | 0.44 | 8.8 |
| ff_hot | 2.85 | 4.19 | 8.8 | 0.14 | 8.8 |
| sf_cold | 2.78 | 3.68 | 8.6 | 0.41 | 8.6 |
| fs_hot | 3.11 | 4.10 | 9.2 | 0.14 | 9.2 |

These are estimates on the schematic at code 32 (`make jitter`, 2026-12-21, after the delay line's
arming MIM went to 4.9 fF and vbn was decoupled). The noise comes from .noise at the operating point, which the charge
tolerance does not touch; the ramp times and currents come from a transient run before it. Every corner is inside the 10 ps noise term of
the edge budget. An earlier run on the first delay line and the StrongARM sampler read 9.5 to 11.7
ps with the reset released in its operating point.

## Model

The Python model (kiln_model/) takes its parameters from block simulations that CI makes at each
corner, in two command benches that hold no cached result and read no other bench's output.

**Gate delay** (kiln_model/gate.py, model_gate bench). The DAC gives I(code) = I_fixed + code x
I_unit, with I_fixed and I_unit from operating points of the gate generator at codes 0 and 1, so the
model holds the design's binary weighting and not the drawn weights. The delay from trig to pixel
7's cathode at vddh/2 is a fixed part t_fixed (trig to the window latch, and the arming driver to
the cathode) plus the arming stage t_8 (I / I(8))^-alpha. An ideal ramp would give alpha = 1. The
starver's bias dips and the ramp is kicked above vdd when the stage fires, both more at high
current, so alpha comes out at 0.56 to 0.66. t_8 comes from the generator alone at code 8, alpha
from it and the whole column at code 56, and t_fixed from internal nodes of that run, so none of
the three codes the model is compared at (0, 32 and 63) enters its parameters. The search is
modelled as six trials from the top bit against 5.0 ns plus the sampler's offset less the replica's
lag, and the error after trim is that offset less the lag plus the quantisation, which lies
between 0 and one LSB.

| Corner | Model / transistor, code 0 (ns) | Code 32 (ns) | Code 63 (ns) | gate_error_pct | I_fixed (uA) | I_unit (nA) | alpha | t_8 (ns) | t_fixed (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.063 / 6.111 | 4.128 / 4.120 | 3.401 / 3.403 | 0.79 | 3.690 | 136.5 | 0.593 | 4.473 | 0.846 |
| ss_cold | 7.044 / 7.121 | 4.943 / 4.914 | 4.144 / 4.156 | 1.09 | 3.508 | 129.8 | 0.573 | 5.014 | 1.226 |
| ff_hot | 5.749 / 5.759 | 3.704 / 3.698 | 2.966 / 2.968 | 0.18 | 3.854 | 141.4 | 0.664 | 4.277 | 0.675 |
| sf_cold | 5.950 / 6.020 | 4.193 / 4.169 | 3.519 / 3.528 | 1.16 | 3.603 | 133.3 | 0.560 | 4.288 | 0.992 |
| fs_hot | 6.611 / 6.605 | 4.364 / 4.371 | 3.540 / 3.539 | 0.15 | 3.770 | 138.9 | 0.636 | 4.882 | 0.858 |

The model's own search lands within three codes of the co-simulated search at every corner (12, 30,
6, 12 and 17 against 13, 33, 8, 14 and 19). Its predicted error after trim differs from the trim
bench's by up to about 115 ps (ff_hot, where one code is 87 ps), because its transistor deck holds
eight bench-loaded pixels rather than the whole column and its search compares at its own
threshold; the trim bench's figure is the one the gate_delay rows judge.

**Storage droop** (kiln_model/droop.py). A node moves by dV = I t / C on its 72 fF, with I the
average current into it over whole gate cycles from the extracted strip. A read leaves the bitline
at vdd - k (vdd - v_mem), with the share k taken from the strip's own read, and the margin
against vref is weighed against the 10 mV offset budget. After a 1 us frame and its read the
margins stay above 320 mV at every corner.

**Dead time** (kiln_model/dead_time.py). The SPAD is a non-paralysable counter inside each armed
window, and every window starts armed. The dead time hides only photons after the first avalanche
of a window, when the bit is already set, and at 4 to 6 ns it never reaches the next window, so
ln(1/P0) needs no dead-time correction. A counting pixel would lose about 1.2 to 1.6% of its photons at
one detection a frame.

**Dark counts** (kiln_model/dark.py). The external SPAD's dark count rate is taken as 751 cps at
25 C, the 2.2 um SPAD at 4 V of excess bias in "High fill-factor miniaturized SPAD arrays with a
guard-ring-sharing technique", Table 1. It is scaled as thermal generation with the intrinsic
carrier density above 25 C (108 kcps at 105 C, an upper bound) and kept at 751 cps below, since
the tunnelling share is unknown there ("High Resolution, Fully Digital Photon-Counting Image
Sensors in DSM CMOS Technologies", Section 1.2.3). The dark mean of a frame is that rate times the
armed time times 20 windows, and the correction subtracts it.

**Rate recovery** (kiln_model/rate.py, model_rate bench). A fixed-seed Monte Carlo of 10^6 frames
of the eight-pixel column at each applied rate from 0.01 to 2 detections a frame: a frame is 20
windows of the 20 MHz gates and a read, photons and dark counts arrive as Poisson events in each
window's armed time, every avalanche blinds the SPAD for the dead time, and droop may flip a bit
at the read. The estimate is ln(1/P0) less the dark mean, pooled over the eight pixels. Its own
statistical error is 0.36% of the rate at 0.01 detections a frame at 25 C and 0.64 to 0.67% at
105 C. The correction uses the armed time simulated at code 32, while the searched code sets the window
(10.7 to 12.6 ns of gate in the trim bench), so on the chip the dark mean should come from a dark
frame or from the armed time at the searched code.

| Corner | rate_error_pct (worst rate) | Error / sigma at 0.01 a frame (%) | Dark count rate (cps) | Dark mean a frame | Armed time (ns) | Dead time (ns) | Photons lost at 1 a frame, counting (%) | Hit rise / empty fall (mV/us) | Hit / empty margin at the read (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.53 (0.02) | 0.12 / 0.36 | 877 | 2.1e-4 | 11.86 | 3.75 | 1.32 | 0.96 / 5.03 | 406 / 354 |
| ss_cold | 0.52 (0.02) | 0.13 / 0.36 | 751 | 2.0e-4 | 13.09 | 5.26 | 1.58 | -0.08 / 3.46 | 378 / 320 |
| ff_hot | 0.93 (0.02) | 0.68 / 0.66 | 107,911 | 2.4e-2 | 11.20 | 3.21 | 1.24 | 35.5 / 49.7 | 406 / 355 |
| sf_cold | 0.50 (0.02) | 0.13 / 0.36 | 751 | 1.7e-4 | 11.09 | 4.20 | 1.51 | -0.05 / 3.94 | 368 / 321 |
| fs_hot | 0.61 (0.02) | 0.56 / 0.69 | 107,911 | 2.8e-2 | 12.90 | 3.80 | 1.27 | 20.2 / 23.0 | 433 / 373 |

The armed time runs from the cathode arming to gate closing at pixel 7, and the dead time and the
droop currents come from the extracted strip. No bit flipped at a read in the Monte Carlo at any
corner. The error is largest at 0.02 detections a frame everywhere, and at every rate it stays
within about two of the estimator's own sigma, so the figure is set by the 8 x 10^6 pixel-frames
rather than by a bias of the estimator.

## Control logic

The control logic is SystemVerilog in two parts on two rails (rtl/kiln_always_on.sv on vdd,
rtl/kiln_switched.sv on vdd_sw behind the header), synthesised onto the kit's standard cells. Its
testbench (tests/logic/kiln_control_tb.sv) drives the ports and compares them at every clock with
a behavioural reference model of the search, the read, the frame reset and the power-down
sequence, through the cases of the design review. A reset test in Icarus fails on any unknown
output.

Each part goes through the kit's stock OpenROAD flow as its own block with one power net
(tools/logic_flow.sh, the logic_flow bench), repaired against the slow and the fast Liberty, and
is then timed with OpenSTA on the routed layout with its extracted parasitics, one Liberty corner
at a time, with a 5% derate on cell and net delays. clk is 10 ns at the port. The trigger domain
(ref, the window in flight) crosses into clk through two-flop synchronisers and a toggle
handshake, so those paths keep a bound of one clock period and no hold check. The always-on part
is built with DONT_BUFFER_PORTS=1, because port buffers would add about 0.45 uA of leakage in
power-down.

| Part | Cells (flip-flops) | Cell area (um2) | Route violations | Setup slack slow / fast (ns) | Hold slack slow / fast (ns) |
|---|---|---|---|---|---|
| always-on | 60 (11) | 1080 | 0 | 0.584 / 0.827 | 0.150 / 0.123 |
| switched | 290 (32) | 4117 | 0 | 0.324 / 1.002 | 0.169 / 0.123 |

The worst setup path is sae, which leaves the switched part on the falling clock edge. The flow
places each part at 25% utilisation because a sparse core routes in about two thirds of the time,
so its die (4,780 and 15,140 um2) serves the timing and routing checks, not the macro's floorplan.

The routed always-on part holds 3 hold buffers and 12 clock-tree cells that the synthesised
netlist simulated in the power-down bench does not. At the 8 nA a gate estimated for ff_hot they
would add about 0.1 uA, inside the 0.74 uA of room under the power-down limit.

## Plots

The plots are drawn by `make plots` (tools/plots.py) from the outputs of the run named above, and
the strip's picture by `make strip-plot` (tools/draw_strip.py).

![Gate delay against the trim code](gate_delay.png)

Gate delay against the code at every corner: the model's curve, the transistors at codes 0, 32 and
63 (model_gate), and the trim bench's delay at the searched code, against the specification's band
of 4.85 to 5.15 ns.

![Bitline during a read](bitline_read.png)

The bitline and vref through the first read of the typical column run. Rows 0, 2, 3 and 6 hold hits
and pull the bitline to about 0.43 V, the empty rows leave it at vdd, and sae rises at each grey
line.

![Recovered rate against the applied rate](rate_recovery.png)

The model's recovered rate against the applied one at every corner, with the 3% limits.

![Strip layout](strip_layout.png)

The drawn strip: pixels 0 to 3 above the sense amplifier, 20 x 179.9 um.
