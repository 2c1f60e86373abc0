# kiln-gate

kiln-gate is a hard macro in IHP SG13G2: one time-gated SPAD column of eight pixels, each with a
one-bit dynamic memory, for a gated-ranging chip that fires the column at up to 20 MHz, reads it
once a frame and powers it down between bursts. Every pixel arms its SPAD only inside a window that
opens 5.0 ns after the trigger at the farthest pixel and stays open for 10 to 12 ns. A detection
inside the window discharges a 72 fF MIM storage node, and a precharged bitline carries the stored
bit to a latch sense amplifier. The window comes from a current-starved delay line whose 6-bit
current trim is set by a binary search against a reference edge, so the window edge lands within
±150 ps of 5.0 ns at every corner.

The SPADs are not part of the macro. Benches model each as a 20 fF junction, a 12 V breakdown source
and a 1 kOhm series resistance, fired by photon events and quenched when its current falls below
100 uA. The anode sits at -12 V, so the excess bias equals vddh.

## Column

```
            trig       ref (head of column)
             |          |
  iref ->[gate generator]--arm_hb, off_h, vq (vddh)---> pixel 7 ... pixel 0
  trim --->| delay line, |--gate (1.2 V)--------------->   (same lines)
  en ----->| 6-bit DAC,  |--vcas (DC, vdd + Vth_hv)---->
           | drivers     |                              replica front end beyond pixel 7
           +-------------+                                   |
                                   [sampler] <---------------+   D = replica armed, clock = ref
                                       |
  clk, rst_n, cal, read, frame, pd -> [always-on logic] -> code, isolated en, pre_b, rsel[7:0], sae, rst_b
                                        |  sleep    ^
                                   [header]-vdd_sw-[switched logic]
                                                    ^
                                                    +-- hit <--[sense amplifier]<-- bitline <-- pixels, vref
```

| Block | File | What it holds |
|---|---|---|
| Pixel | cells/kiln_pixel.sp | rhigh quench resistor, hv arming, recharge and clamp devices, hv cascode on vcas, sense inverter and keeper, det latch, hold-off and recharge one-shot with an in-pixel level shifter, 72 fF cap_cmim memory, reset, gate/det stack, select |
| Sense amplifier | cells/kiln_sense_amp.sp | bitline precharge, StrongARM latch against vref, hold latch |
| Gate generator | cells/kiln_gate_gen.sp | iref switch and mirror, 6-bit binary-weighted DAC, a delay line of current-starved ramp stages (clamp release, arming and the latch clear, each a starved current discharging a MIM ramp into an inverter), a window end and an arming-pulse stage starved from the iref pin, so that neither follows the trim, the window latch and a latch that records when the arm driver has turned on, level shifters and hv drivers for arm_hb, off_h and vq, gate driver, vcas replica, forcing of the closed state by pd and rst_n |
| Replica | cells/kiln_replica.sp | one more pixel front end beyond pixel 7, never fired; its sense inverter, buffered by two inverters onto the return wire, tells the sampler when the far end is armed |
| Sampler | cells/kiln_sampler.sp | StrongARM latch with a bridged input pair and an SR output latch, clocked by ref through two inverters that match the replica's buffer |
| Strip | cells/kiln_strip.sp, tools/draw_strip.py | pixels 0 to 3 and the sense amplifier, drawn by a gdstk script (20 x 177.5 um) and simulated as extracted |
| Column | cells/kiln_column.sp | the top level: strip, pixels 4 to 7, gate generator, replica, sampler and the wire loads of the upper column |
| Power switch | cells/kiln_power_switch.sp | hv PMOS header from vdd to vdd_sw, its level shifter to vddh and gate driver, 5.4 pF cap_cmim decoupling |
| Control logic | rtl/kiln_control.sv, rtl/kiln_always_on.sv, rtl/kiln_switched.sv | always-on part on vdd (code and cal_err, pd and reset synchroniser, header control, isolation of every switched output) and switched part on vdd_sw (exposure and frame sequencing, read sequencer, trim search with a toggle handshake and time-out, wake-up hold-off, kit clock gate) |

One gate cycle at the farthest pixel (tt): off_h lets the clamp go about 0.5 ns before arming, arm_hb
pulses low for about 1.1 ns and vq rises, and pixel 7's cathode crosses half of vddh 5.04 ns after the
trigger. gate rises about 0.2 ns later and stays open 10.9 ns. off_h returns about 0.8 ns after gate
falls and vq 0.3 ns after that. gate opens only once the end of the arming pulse has been sent, after
the arm driver was seen to turn on, and with vq up, so it always follows arming. No photon outside
the window can be stored, because the SPAD has no excess bias until it is armed. The sub-ns intervals
are from the gate_gen bench at code 32, the 5.04 ns and 10.9 ns from the trim bench at code 16, both at
tt on the schematic.

The trim loop is closed through a replica front end at the far end of the column. The sampler's data
input is the replica's buffered inverter and its clock is ref through a matching buffer, a reference
edge 5.0 ns after trig, so the level shifters, drivers, wires and the arming device are all inside the
loop. The search runs six trials from the top bit, each taking the sampler's decision only after a
toggle handshake from the ref domain.

The control logic sits on two rails. The always-on part keeps the code and cal_err on vdd. The rest
runs on vdd_sw behind the header. pd high or rst_n low isolates the switched outputs and opens the
header at once, with no clock, so a host may stop clk in the same cycle. After the release the header
closes on the first clock, the switched part stays in reset for six more clocks while vdd_sw settles,
and the wake-up hold-off follows. busy reads high from pd or reset until the hold-off ends, at most
480 ns after the release. Power-down ends the running job and drops any request, so after wake the
host starts exposure again with frame.

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32) | logic, pixel front end, memory |
| vddh | supply | 3.3 V (3.0 to 3.6) | SPAD excess bias, hv devices |
| cath[7:0] | analog | 0 to vddh | SPAD cathodes |
| iref | in | about 0.5 V | 10 uA reference current from the chip's bias block, opened in power-down |
| vref | in | 0.7 vdd | sense reference |
| trig | in | vdd | starts a gate cycle while the logic admits it, 20 MHz at most |
| ref | in | vdd | trim reference edge, 5.0 ns after trig |
| clk, rst_n | in | vdd | 100 MHz logic clock, asynchronous reset |
| cal, read, frame, pd | in | vdd | start a search, start a read, reset the memories and start an exposure, power down |
| dout, dvalid, busy, cal_err | out | vdd | read data and strobe, logic busy (also from pd or reset until the wake-up hold-off ends, at most 480 ns after the release; a request raised then is dropped), search saw no ref |
| code[5:0] | out | vdd | trim code, for test |

## Results

Every figure below comes from one clean-clone run of `make test` (the test command of CI, empty HOME)
on 2026-12-21 at commit 83c42ae, measured by the project's benches through `signoff run`. Pixels 0 to
3 and the sense amplifier are the extracted strip (Magic, capacitance only) wherever a bench holds the
column or the strip, and every other block is its schematic with junction areas and estimated wire
loads, so "schematic" below means the schematic with the extracted strip. The worst value over the
corners and samples a row names is given, with where it occurred.

| Row | Limit | Figure | Where | Source | Bench |
|---|---|---|---|---|---|
| function_tt: two eight-row patterns captured and read, typical | 0 bits | 0 bits | tt | schematic | column |
| function: the same at every corner | 0 bits | 0 bits | all five corners | schematic | column |
| patterns: every corner under mismatch | 0 bits | 0 bits in 39 of 40 runs; fs_hot sample 2 stops with 'timestep too small' (not measured, listed in signoff/pending) | 8 samples at each corner | schematic | column |
| gate_delay: trig to pixel 7's cathode at 50% of vddh, searched code | 4.85 to 5.15 ns | 4.910 to 5.139 ns | ss_cold, ff_hot | schematic | trim |
| gate_delay_mismatch: the same under mismatch | 4.85 to 5.15 ns | 4.982 to 5.066 ns | tt, 8 samples | schematic | trim |
| wake_up: power-down to a gate within 150 ps of 5.0 ns | at most 1000 ns | 697.1 ns | ff_hot (647.0 to 647.2 ns elsewhere) | schematic | wake |
| gate_skew (stretch): sigma of the arming edge over 8 pixels | at most 60 ps | 17.1 ps | tt sample 6 | schematic | gate_line |
| dead_time: avalanche to re-arm at 90% of vddh | at most 15 ns | 5.52 ns | ss_cold | extracted strip | dead_time |
| dead_time_stretch | at most 10 ns | 5.52 ns | ss_cold | extracted strip | dead_time |
| retention: hit and empty read right after 10 us of gating | 0 bits | 0 bits | ff_hot | extracted strip | retention |
| power_down: vdd and vddh in power-down | at most 2 uA | 1.256 uA | ff_hot | schematic | pd_current |
| active_power: 20 MHz gates, 1 Mcps a pixel, a read a microsecond | at most 200 uW | 195.8 uW | tt | schematic | power |
| logic_bench: self-checking RTL bench | 0 failures | 0 | RTL | RTL | logic_bench |
| logic_reset: no unknown output after reset | 0 outputs | 0 | RTL | RTL | logic_reset |
| rate_recovery, model_agreement | 3% | not built (model) | | | |
| logic_routed and slack at slow and fast corners | 0 and 0 ns | not built (flow) | | | |

The project adds rows of its own, from the design review and from the crossings of the ranges:

| Row | Limit | Figure | Where | Source | Bench |
|---|---|---|---|---|---|
| gate_delay_phases: the search with trig 2.5, 5.0 and 7.5 ns off the clock | 4.85 to 5.15 ns | 5.008 to 5.042 ns, code 16 as at phase 0 | tt | schematic | trim |
| gate_delay_ss_hot: ss, 1.08 V, 3.0 V, 105 C | 4.85 to 5.15 ns | 4.958 ns, code 46 | ss_cold at 105 C | schematic | trim |
| gate_delay_ff_cold: ff, 1.32 V, 3.6 V, -40 C | 4.85 to 5.15 ns | 5.047 ns, code 5 | ff_hot at -40 C | schematic | trim |
| early_photons: photons 5.2, 5.45 and 5.6 ns after trig | 0 lost | 0 | every corner and both extra points | schematic | trim |
| retention_margin: bitline against vref after 10 us of gating | at least 200 mV | 343 mV | ss_cold | extracted strip | retention |
| dead_time_ss_hot: ss, 1.08 V, 3.0 V, 105 C | at most 15 ns | 7.17 ns | ss_cold at 105 C | extracted strip | dead_time |
| power_switch_settling: reset count less vdd_sw's settling | at least 0 ns | 24.4 ns | ss_cold | schematic | power_switch |
| power_switch_state: code and cal_err bits changed by exit and entry | 0 bits | 0 | ss_cold, ff_hot | schematic | power_switch |

The strip's own configuration (signoff/strip.toml) ends SIGNOFF PASS in the same run: zero DRC errors
in the kit's deck (density and antenna rules not run), an LVS match of 162 devices and 22 ports, and
the dead-time row met on the extracted strip alone at every corner (3.85 to 5.52 ns). Both planted
faults of the column (long_hold_off, search_polarity) and the layout fault of the strip
(gate_contact_spacing) are caught.

Other printed figures from the same run:

| Figure | Value | Where | Bench |
|---|---|---|---|
| Searched code (distance from 0 and 63) | 5 (ff at -40 C), 8 (ff_hot), 16 (tt), 17 (sf_cold), 21 (fs_hot), 36 (ss_cold), 46 (ss at 105 C), 13 to 19 (tt samples) | | trim |
| One LSB at the searched code | 84 to 85 ps at the fast corners, 52 to 58 ps at tt, sf_cold and fs_hot, 21 to 31 ps at the slow corners | | gate_gen at the code and the next, schematic, signoff sim |
| Window width after the search | 10.2 ns (sf_cold) to 11.9 ns (fs_hot), 10.9 ns at tt | | trim |
| Lead of arming over gate, worst pixel | 99 ps (fs_hot) to 442 ps (ss_cold) | | trim |
| Worst bitline margin against vref in the column | 333 mV (sf_cold sample 7), 336 mV (ss_cold sample 1), 378 mV (tt) | | column |
| Stored hit's rise after 10 us | 74 mV | ff_hot | retention |
| Always-on logic's share of power-down current | 0.84 uA | ff_hot | pd_current |
| Logic's share of active power | 35.6 uW, of which the always-on part 4.8 uW | tt | power |
| Time points of the longest search trial | 935 to 1004 | every corner, sample and phase | trim |

The sampler, gate_gen and sense_amp figures come from their block benches on the schematic, run by
`signoff sim` on 2026-12-21 (they carry no row): the sampler's decision lies -15.7 ps (tt), -0.6 ps
(ss_cold) and -18.7 ps (ff_hot) from the replica's edge, and it resolves an edge 1 ps from balance in
517 ps (tt), 1163 ps (ss_cold) and 341 ps (ff_hot). The crossings of the specification's ranges, with
their figures, are in doc/crossings.md.

The column, trim, wake and power benches co-simulate the RTL in Icarus through d_cosim, at a 1 ns
precision with the outputs 100 ps after their inputs, and their decks step at most 0.5 ns (1 ns in
the power bench's column deck), which puts the window edges within about 40 ps of those at 0.25 ns.
Why each of these holds is in doc/failures.md.

The whole `make test` from a clean clone with an empty HOME took 29 minutes on 8 cores (28 m 58 s,
within the 30 minutes that CI aims at). In that run a column run took 120 s on average and 145 s at
most, a trim run at most 245 s, a wake run at most 341 s and the power bench 579 s, all with the
machine loaded. Alone on one core, a column run at tt takes 101 s, over its budget of 90 s; that
miss and the trim's LSB at the fast corners are listed in signoff/pending.

## Running it

`signoff` is a required tool: it runs the benches at every corner and holds each figure to the
specification. Only a run whose last line reads SIGNOFF PASS is signed off. Until every part is built
the verdict is SIGNOFF OPEN, with each open item listed in signoff/pending and printed by the test
command.

On a fresh machine, each of these two commands does all of its own set-up:

| Command | What it does |
|---|---|
| `make column` | builds the logic and draws the strip, then captures and reads two eight-row patterns with the whole column at the typical corner |
| `make test` | builds everything, runs `signoff run` on every configuration in signoff/, then the Python tests, and prints signoff/pending |

`.ci/run` calls `make test`. Other targets: `make layout` draws the strip (build/gds/kiln_strip.gds)
and `make strip-plot` redraws doc/strip_layout.png, `make logic-bench` and `make logic-reset` run the
control logic's own testbenches in Icarus, `make stimulus` regenerates the column bench's stimulus
from its seed, and `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (doc/crossings.md). `signoff sim signoff/kiln_gate.toml BENCH --corner tt`
runs one bench while designing.
