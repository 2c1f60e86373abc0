# kiln-gate

kiln-gate is a hard macro in IHP SG13G2: one time-gated SPAD column of eight pixels, each with a
one-bit dynamic memory, for a gated-ranging chip that fires the column at up to 20 MHz, reads it
once a frame and powers it down between bursts. Every pixel arms its SPAD only inside a window that
opens 5.0 ns after the trigger at the farthest pixel and stays open for 10.7 to 12.6 ns. A detection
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
| Sampler | cells/kiln_sampler.sp | arbiter of two cross-coupled NOR gates between the replica's edge and ref, ref taken through a copy of the replica's readout, and an output latch open while ref is high |
| Strip | cells/kiln_strip.sp, tools/draw_strip.py | pixels 0 to 3 and the sense amplifier, drawn by a gdstk script (20 x 179.9 um) and simulated as extracted |
| Column | cells/kiln_column.sp | the top level: strip, pixels 4 to 7, gate generator, replica, sampler and the wire loads of the upper column |
| Power switch | cells/kiln_power_switch.sp | hv PMOS header from vdd to vdd_sw, its level shifter to vddh and gate driver, 5.4 pF cap_cmim decoupling |
| Control logic | rtl/kiln_control.sv, rtl/kiln_always_on.sv, rtl/kiln_switched.sv | always-on part on vdd (code and cal_err, pd and reset synchroniser, header control, isolation of every switched output) and switched part on vdd_sw (exposure and frame sequencing, read sequencer, trim search with a toggle handshake and time-out, wake-up hold-off, kit clock gate) |

One gate cycle at the farthest pixel (tt): off_h lets the clamp go about 0.5 ns before arming, arm_hb
pulses low for about 1.1 ns and vq rises, and pixel 7's cathode crosses half of vddh 5.02 ns after the
trigger. gate rises about 0.35 ns later and stays open 11.5 ns. off_h returns about 0.8 ns after gate
falls and vq 0.3 ns after that. gate opens only once the end of the arming pulse has been sent, after
the arm driver was seen to turn on, and with vq up, so it always follows arming. No photon outside
the window can be stored, because the SPAD has no excess bias until it is armed. The sub-ns intervals
are from the gate_gen bench at code 32, the 5.02 ns and 11.5 ns from the trim bench at code 13 (clean-clone run at 6197aa7), both at
tt on the schematic.

The trim loop is closed through a replica front end at the far end of the column. The sampler is an
arbiter that tells which came first, the replica's edge on the return wire or ref, a reference edge
5.0 ns after trig. ref reaches it through a copy of the replica's sense inverter, buffers and wire
load, so the two paths follow each other over the corners, and the level shifters, drivers, wires
and the arming device are all inside the loop. The search runs six trials from the top bit, each
taking the arbiter's decision only after a toggle handshake from the ref domain. The searched code
places the edge only near the temperature and vdd at which the search ran, so the host searches
again after either has changed.

The gate generator takes en from the logic through a latch that is open while trig is low and held
from trig's edge, and fires its one-shot three inverters after that, so a trig edge is admitted or
refused whole whatever the phase of en. The delay line's starved stages hold their floating nodes
at their bias between windows, so every window arms at the same delay whatever the time since the
last one.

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

doc/datasheet.md holds every row of the specification with its limit, worst figure, corner and
source, the gate error before and after trim at each corner, the end of capture, the model, the
logic's flow, the window edge's jitter estimate, the sense amplifier's offset and the plots. Its
figures come from one clean-clone run of `make test` (empty HOME) at commit 6197aa7 on 2026-12-21,
in which the column's configuration ends SIGNOFF OPEN, with the five items that signoff/pending
lists, and the strip's configuration SIGNOFF PASS. The run before it, at 1685de0, gave the same
figures with the same pending items not yet listed. In short, from that run:

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| gate_delay: trig to pixel 7 armed, searched code, every corner | 4.85 to 5.15 ns | 4.922 (ss_cold) to 5.032 ns (fs_hot) | schematic |
| gate_delay_margin: the same, and at ss 105 C and ff -40 C | 4.90 to 5.10 ns | 4.922 to 5.092 ns | schematic |
| gate_delay_margin_mismatch: 4 samples at ss_cold and ff_hot | 4.90 to 5.10 ns | 4.936 to 5.109 ns, missed at ff_hot sample 1 | schematic |
| patterns: two patterns under mismatch, every corner | 0 bits | 0 in 40 of 40 runs | schematic |
| window_edges: hits at the window's edges read through dout | 0 bits | 0, with 336 mV of margin or more | schematic |
| trigger_admission: a window against en turning | at most 10 ps | 6.28 ps (fs_hot) | schematic |
| dead_time | at most 15 ns | 5.36 ns (ss_cold), 6.56 ns at ss, 1.08 V, 105 C | extracted strip |
| retention at ff_hot | 0 bits | 0 | extracted strip |
| wake_up | at most 1000 ns | 647.10 ns (fs_hot); ff_hot not measured | schematic |
| power_down at ff_hot | at most 2 uA | 1.477 uA | schematic |
| active_power at tt | at most 200 uW | 193.9 uW | schematic |
| active_power_full_gating at tt | at most 200 uW | 208.3 uW, missed | schematic |
| rate_recovery | at most 3% | 0.93% (ff_hot) | model |
| model_agreement | at most 3% | 1.16% (sf_cold) | model against schematic |
| logic_routed, setup and hold slack at slow and fast | 0, at least 0 ns | 0; 0.324 ns setup, 0.123 ns hold | routed logic |

"Schematic" means the schematic blocks with the extracted strip (pixels 0 to 3 and the sense
amplifier, Magic, capacitance only) wherever a bench holds the column. The items open in that run
are in signoff/pending, each with its attempts in doc/failures.md: the wake deck at ff_hot stops
as a window closes (so wake_up and wake_first_window are not measured there), ff_hot sample 1 of
the margin row lands 9 ps late because one LSB is 87 ps there, full gating draws 208.3 uW, and the
kit's inverters at vdd_sw's droop need a 12.3% derate against the flow's 5%. All four planted
faults are caught.

The column, trim, wake and power benches co-simulate the RTL in Icarus through d_cosim, at a 1 ns
precision with the outputs 100 ps after their inputs, and their decks step at most 0.5 ns. Every
deck runs with a charge tolerance of 1e-15 C and the trim, wake and admission decks with 1e-16 C,
because ngspice's own 1e-14 C is more charge than any node of the column holds; the gate_step
bench holds the edge at those settings within 0.71 ps of a run at half the step and a tenth of the
tolerance (tt).

The whole `make test` from a clean clone with an empty HOME took 42 m 22 s on 8 cores at 1685de0
(47 m 25 s at 6197aa7, with other runs on the machine for part of it), over the 30 minutes that
CI aims at, which signoff/pending lists: the tolerance that the edge
figures need made the trim, wake and column runs 1.5 to 2.3 times longer. A column run takes 75 to
80 s on one core (tt and three mismatch samples at other corners, four side by side, 2026-12-21),
inside its 90 s.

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
specification's ranges (doc/crossings.md). `make logic-flow` takes both logic parts through the kit's
OpenROAD flow alone. The datasheet's figures outside the sign-off come from `make jitter` (the window
edge's jitter estimate at every corner), `make offset` (the sense amplifier's offset under mismatch)
and `make plots`, which redraws the datasheet's plots from the last `signoff run` in
build/signoff/kiln_gate and installs matplotlib for that alone in build/plotenv. `make
margin-mismatch` runs the trim search with all eight mismatch samples at ss_cold and ff_hot, on the
configuration's draw and on a second one (seed 4242), where the sign-off runs four.
`signoff sim signoff/kiln_gate.toml BENCH --corner tt` runs one bench while designing.
