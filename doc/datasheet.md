# kiln-gate datasheet

kiln-gate is a hard macro in IHP SG13G2: one time-gated SPAD column of eight pixels, each with a
one-bit dynamic memory, for a gated-ranging chip that fires the column at up to 20 MHz, reads it once
a frame and powers it down between bursts. Each pixel arms its SPAD only inside a window that opens
5.0 ns after the trigger at the farthest pixel and stays open for about 11 ns. A detection inside the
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
one search serves a whole burst.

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
empty HOME) at commit c7ec015 on 2026-12-21, measured by the benches through `signoff run`. Wherever
a bench holds the column or the strip, pixels 0 to 3 and the sense amplifier are the extracted strip
(Magic, capacitance only) and every other block is its schematic with junction areas and estimated
wire loads; "schematic" below means exactly that. "Model" means the Python model on block
simulations at the corner, and "routed" the logic's layout from the kit's OpenROAD flow with its
extracted parasitics. The worst value over the corners and samples of each row is given, with where
it occurred.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Two eight-row patterns captured and read, typical | 0 bits | 0 | tt | schematic |
| The same at every corner | 0 bits | 0 | all five corners | schematic |
| The same under mismatch, 8 samples a corner | 0 bits | 0 in 39 of 40 runs; fs_hot sample 2 stops with 'timestep too small' and is not measured | every corner | schematic |
| Gate opening delay at pixel 7, searched code | 4.85 to 5.15 ns | 4.910 to 5.139 ns | ss_cold, ff_hot | schematic |
| The same under mismatch | 4.85 to 5.15 ns | 4.982 to 5.066 ns | tt, 8 samples | schematic |
| The same with trig 2.5, 5.0 and 7.5 ns off the clock | 4.85 to 5.15 ns | 5.008 to 5.042 ns | tt | schematic |
| The same at ss, 1.08 V, 3.0 V, 105 C | 4.85 to 5.15 ns | 4.958 ns | ss_cold at 105 C | schematic |
| The same at ff, 1.32 V, 3.6 V, -40 C | 4.85 to 5.15 ns | 5.047 ns | ff_hot at -40 C | schematic |
| Photons between arming and gate rising (5.2, 5.45, 5.6 ns) lost | 0 | 0 | every corner and both extra points | schematic |
| Wake-up from power-down to a gate within 150 ps of 5.0 ns | at most 1000 ns | 697.1 ns (647.0 to 647.2 ns elsewhere) | ff_hot | schematic |
| Gate skew over the eight pixels, sigma (stretch) | at most 60 ps | 17.1 ps | tt sample 6 | schematic |
| Dead time, avalanche to re-arm at 90% of vddh | at most 15 ns (stretch 10 ns) | 5.52 ns | ss_cold | extracted strip |
| The same at ss, 1.08 V, 3.0 V, 105 C | at most 15 ns | 7.17 ns | ss_cold at 105 C | extracted strip |
| Retention: hit and empty read right after 10 us of 20 MHz gating | 0 bits | 0 | ff_hot | extracted strip |
| Bitline margin against vref after those 10 us | at least 200 mV | 343 mV | ss_cold | extracted strip |
| Power-down current, vdd and vddh | at most 2 uA | 1.256 uA (always-on logic 0.84 uA) | ff_hot | schematic |
| Active power: 20 MHz gates, 1 Mcps a pixel, a read each microsecond | at most 200 uW | 195.8 uW (logic 35.6 uW) | tt | schematic |
| vdd_sw settled within the exit's reset count (margin) | at least 0 ns | 24.4 ns | ss_cold | schematic |
| Code and cal_err bits changed by a power-down exit and entry | 0 | 0 | ss_cold, ff_hot | schematic |
| Rate recovered from ln(1/P0), 0.01 to 2 detections a frame | at most 3% | 0.94% | ff_hot | model |
| Model gate delay against the transistors, codes 0, 32 and 63 | at most 3% | 0.72% | sf_cold | model against schematic |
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
| Worst bitline margin against vref in a read | 333 mV (378 mV at tt) | sf_cold sample 7 | column, schematic |
| Stored hit's rise after 10 us of gating | 74 mV | ff_hot | retention, extracted strip |
| Lead of arming over gate rising, worst pixel | 99 ps (fs_hot) to 442 ps (ss_cold) | | trim, schematic |
| Column share of active power | 160.2 uW | tt | power, schematic |
| Logic share of active power (always-on part) | 35.6 uW (4.8 uW) | tt | power, logic netlists |
| Always-on logic's share of power-down current | 0.84 uA | ff_hot | pd_current, logic netlist |
| Margin of vdd_sw's settling within the reset count | 24.4 ns (ss_cold), 49.1 ns (ff_hot) | | power_switch, schematic |

## Gate edge before and after trim

The gate delay is measured from trig at vdd/2 to pixel 7's cathode at vddh/2. Before trim the DAC
holds code 32, and the delay is that of the model_gate bench's transistor run at code 32 (gate
generator, eight loaded pixels, replica and sampler, schematic). After trim it is the trim bench's
delay at the code that the co-simulated search found, in the whole column. Both come from the run
named above.

| Corner | Code 32 (ns) | Error before trim (ps) | Searched code | After trim (ns) | Error after trim (ps) | One LSB (ps) | Window width (ns) |
|---|---|---|---|---|---|---|---|
| tt | 4.294 | -706 | 16 | 5.042 | +42 | 56 | 10.89 |
| ss_cold | 5.099 | +99 | 36 | 4.910 | -90 | 36 | 11.67 |
| ff_hot | 3.824 | -1176 | 8 | 5.139 | +139 | 77 | 10.57 |
| sf_cold | 4.356 | -644 | 17 | 4.944 | -56 | 53 | 10.24 |
| fs_hot | 4.523 | -477 | 21 | 5.090 | +90 | 53 | 11.92 |
| ss, 1.08 V, 3.0 V, 105 C | | | 46 | 4.958 | -42 | | |
| ff, 1.32 V, 3.6 V, -40 C | | | 5 | 5.047 | +47 | | |
| tt, 8 mismatch samples | | | 13 to 19 | 4.982 to 5.066 | -18 to +66 | | |

The LSB is the model's, at the code its own search finds. The error after trim has four parts: the quantisation
(the search keeps a bit while the edge is late, so it lands up to one LSB after its threshold), the
sampler's decision offset, the replica's lag behind pixel 7, and the DAC's step error. The model_gate
bench measures the last three on their blocks at every corner: the sampler's offset lies between
-28 and +2 ps, the replica's lag between -19 and +8 ps, and the step error at the searched code is
below 0.01 LSB. One LSB reaches 77 ps at ff_hot, so that corner lands 139 ps late, 11 ps inside the
limit; the trim's steps are uneven because the stage delay goes as the current to the power -0.6,
and a trim of the ramp capacitor instead of its current would give even steps.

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

A positive offset means the latch reads a hit until the bitline is that far above vref. The ss_cold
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
arming MIM went to 4.9 fF and vbn was decoupled). Every corner is inside the 10 ps noise term of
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
current, so alpha comes out at 0.55 to 0.64. t_8 comes from the generator alone at code 8, alpha
from it and the whole column at code 56, and t_fixed from internal nodes of that run, so none of
the three codes the model is compared at (0, 32 and 63) enters its parameters. The search is
modelled as six trials from the top bit against 5.0 ns plus the sampler's offset less the replica's
lag, and the error after trim is that offset less the lag plus the quantisation, which lies
between 0 and one LSB.

| Corner | Model / transistor, code 0 (ns) | Code 32 (ns) | Code 63 (ns) | gate_error_pct | I_fixed (uA) | I_unit (nA) | alpha | t_8 (ns) | t_fixed (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.290 / 6.317 | 4.291 / 4.294 | 3.528 / 3.522 | 0.43 | 3.690 | 136.5 | 0.568 | 4.815 | 0.712 |
| ss_cold | 7.399 / 7.452 | 5.117 / 5.099 | 4.245 / 4.248 | 0.71 | 3.508 | 129.8 | 0.566 | 5.515 | 1.013 |
| ff_hot | 5.911 / 5.902 | 3.820 / 3.824 | 3.056 / 3.052 | 0.15 | 3.829 | 141.8 | 0.637 | 4.521 | 0.578 |
| sf_cold | 6.265 / 6.311 | 4.371 / 4.356 | 3.639 / 3.641 | 0.72 | 3.603 | 133.3 | 0.547 | 4.724 | 0.821 |
| fs_hot | 6.805 / 6.779 | 4.506 / 4.523 | 3.651 / 3.642 | 0.39 | 3.757 | 139.1 | 0.610 | 5.178 | 0.740 |

The model's own search lands within one code of the co-simulated search at every corner (16, 35,
9, 16 and 21 against 16, 36, 8, 17 and 21). Its predicted error after trim differs from the trim
bench's by up to about 60 ps, because its transistor deck holds eight bench-loaded pixels rather
than the whole column; the trim bench's figure is the one the gate_delay row judges.

**Storage droop** (kiln_model/droop.py). A node moves by dV = I t / C on its 72 fF, with I the
average current into it over whole gate cycles from the extracted strip. A read leaves the bitline
at vdd - k (vdd - v_mem), with the share k taken from the strip's own read, and the margin
against vref is weighed against the 10 mV offset budget. After a 1 us frame and its read the
margins stay above 320 mV at every corner.

**Dead time** (kiln_model/dead_time.py). The SPAD is a non-paralysable counter inside each armed
window, and every window starts armed. The dead time hides only photons after the first avalanche
of a window, when the bit is already set, and at 4 to 6 ns it never reaches the next window, so
ln(1/P0) needs no dead-time correction. A counting pixel would lose about 1.6% of its photons at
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
105 C. The correction uses the armed time simulated at code 32, and the searched code gives a
window up to 4% longer (ff_hot), so on the chip the dark mean should come from a dark frame or
from the armed time at the searched code.

| Corner | rate_error_pct (worst rate) | Error / sigma at 0.01 a frame (%) | Dark count rate (cps) | Dark mean a frame | Armed time (ns) | Dead time (ns) | Photons lost at 1 a frame, counting (%) | Hit rise / empty fall (mV/us) | Hit / empty margin at the read (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.52 (0.02) | 0.13 / 0.36 | 877 | 1.9e-4 | 10.87 | 4.33 | 1.57 | 0.40 / 4.21 | 474 / 356 |
| ss_cold | 0.52 (0.02) | 0.13 / 0.36 | 751 | 1.8e-4 | 12.22 | 5.59 | 1.74 | 0.11 / 2.93 | 440 / 322 |
| ff_hot | 0.94 (0.02) | 0.68 / 0.64 | 107,911 | 2.3e-2 | 10.52 | 3.82 | 1.50 | 26.3 / 24.5 | 481 / 375 |
| sf_cold | 0.50 (0.02) | 0.12 / 0.36 | 751 | 1.5e-4 | 10.28 | 4.58 | 1.71 | 0.10 / 3.33 | 426 / 323 |
| fs_hot | 0.79 (0.02) | 0.59 / 0.67 | 107,911 | 2.6e-2 | 11.89 | 4.58 | 1.57 | 12.1 / 12.0 | 512 / 383 |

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

The drawn strip: pixels 0 to 3 above the sense amplifier, 20 x 177.5 um.
