# kiln-gate

kiln-gate is a hard macro in IHP SG13G2: one time-gated SPAD column of eight pixels, each with a
one-bit dynamic memory, for a gated-ranging chip that fires the column at up to 20 MHz, reads it
once a frame and powers it down between bursts. Every pixel arms its SPAD only inside a 10 ns window
that opens 5.0 ns after the trigger at the farthest pixel. A detection inside the window discharges
a 50 fF MIM storage node, and a precharged bitline carries the stored bit to a latch sense amplifier.
The window comes from a current-starved delay line whose 6-bit current trim is set by a binary search
against a reference edge, so the window edge lands within ±150 ps of 5.0 ns at every corner.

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
  clk, rst_n, cal, read, frame, pd -> [kiln_control] -> code, en, pre_b, rsel[7:0], sae, rst_b
                                       ^
                                       +-- hit <--[sense amplifier]<-- bitline <-- pixels, vref
```

| Block | File | What it holds |
|---|---|---|
| Pixel | cells/kiln_pixel.sp | rhigh quench resistor, hv arming, recharge and clamp devices, hv cascode on vcas, sense inverter and keeper, det latch, hold-off and recharge one-shot with an in-pixel level shifter, 50 fF cap_cmim memory, reset, gate/det stack, select |
| Sense amplifier | cells/kiln_sense_amp.sp | bitline precharge, StrongARM latch against vref, hold latch |
| Gate generator | cells/kiln_gate_gen.sp | iref switch and mirror, 6-bit binary-weighted DAC, 15-stage current-starved delay line, edge latches, level shifters and hv drivers for arm_hb, off_h and vq, gate driver, vcas replica, forcing of the closed state by pd and rst_n |
| Replica | cells/kiln_replica.sp | one more pixel front end beyond pixel 7, never fired; its inverter tells the sampler when the far end is armed |
| Sampler | cells/kiln_sampler.sp | balanced sampling latch clocked by ref |
| Strip | cells/kiln_strip.sp | pixels 0 to 3 and the sense amplifier with estimated wire loads (the part that will be drawn) |
| Column | cells/kiln_column.sp | the top level: strip, pixels 4 to 7, gate generator, replica, sampler and the wire loads of the upper column |
| Control logic | rtl/kiln_control.sv | exposure and frame sequencing, read sequencer, trim search with a toggle handshake and time-out, wake-up hold-off, kit clock gate |

One gate cycle, as seen at the farthest pixel: off_h lets the clamp go at 4.5 ns, arm_hb pulses low
and vq rises at 5.0 ns (the window's start), gate rises at 5.6 ns, gate falls at 15.0 ns, and off_h and
vq return at 15.5 ns. gate is launched from the level-shifted arm line, so it always follows arming.
No photon outside the window can be stored, because the SPAD has no excess bias until it is armed.

The trim loop is closed through a replica front end at the far end of the column. The sampler's data
input is the replica's inverter and its clock is ref, a reference edge 5.0 ns after trig, so the level
shifters, drivers, wires and the arming device are all inside the loop. The search runs six trials from
the top bit, each taking the sampler's decision only after a toggle handshake from the ref domain.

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
| dout, dvalid, busy, cal_err | out | vdd | read data and strobe, logic busy, search saw no ref |
| code[5:0] | out | vdd | trim code, for test |

## Results

Every figure below is from the schematic (transistor-level netlists with junction areas and
estimated wire loads, no layout yet), measured by the project's benches through `signoff sim` on
2026-12-20 with the circuits of this commit. The worst value over the corners (and samples) a row
names is given, with where it occurred. The strip is not drawn yet, so the rows that the
specification asks of the extracted strip (dead time, retention) are met on the schematic only.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| function_tt: two eight-row patterns captured and read, typical | 0 bits | 0 bits | tt | column |
| function: the same at every corner | 0 bits | 0 bits | all five corners | column |
| patterns: every corner under mismatch | 0 bits | 0 bits | 40 runs, 8 samples at each corner | column |
| gate_delay: trig to pixel 7's cathode at 50% of vddh, searched code | 4.85 to 5.15 ns | 4.989 to 5.006 ns; the fs_hot run passes its 45-minute limit (not measured) | tt, ss_cold, ff_hot, sf_cold | trim |
| gate_delay_mismatch: the same under mismatch | 4.85 to 5.15 ns | 4.971 to 4.994 ns in five samples; sample 7 stops with 'timestep too small' and samples 5 and 6 pass the time limit (not measured) | tt, 8 samples | trim |
| wake_up: power-down to a gate within 150 ps of 5.0 ns | at most 1000 ns | 497 ns; the sf_cold run stops with 'timestep too small' (not measured) | tt, ss_cold, ff_hot, fs_hot | wake |
| gate_skew (stretch): sigma of the arming edge over 8 pixels | at most 60 ps | 1.6 ps | tt, 8 samples | gate_line |
| dead_time: avalanche to re-arm at 90% of vddh | at most 15 ns | 6.01 ns | ss_cold | dead_time |
| dead_time_stretch | at most 10 ns | 6.01 ns | ss_cold | dead_time |
| retention: hit and empty read right after 10 us of gating | 0 bits | 0 bits | ff_hot | retention |
| power_down: vdd and vddh in power-down | at most 2 uA | 3.50 uA (not met) | ff_hot | pd_current |
| active_power: 20 MHz gates, 1 Mcps a pixel, a read a microsecond | at most 200 uW | 171 uW | tt | power |
| rate_recovery, model_agreement | 3% | not built (model) | | |
| logic_bench: self-checking RTL bench | 0 failures | 0 | RTL | logic_bench |
| logic_reset: no unknown output after reset | 0 outputs | 0 | RTL | logic_reset |
| logic_routed and slack at slow and fast corners | 0 and 0 ns | not built (flow) | | |

The project adds rows of its own for cases from the design review: gate_delay_phases (the search
at trig-to-clk phases of 2.5, 5.0 and 7.5 ns lands at 4.993 ns at tt, the same code as at phase 0)
and early_photons (photons 5.2, 5.45 and 5.6 ns after trig, between arming and gate rising, are all
stored at tt, ss_cold, ff_hot and sf_cold). Other printed figures from the same runs:

| Figure | Value | Where | Bench |
|---|---|---|---|
| Searched code | 12 (ff_hot), 18 (sf_cold), 19 (tt), 51 (ss_cold) | | trim |
| Lead of arming over gate, worst pixel | 1.13 to 1.15 ns | tt, ff_hot, sf_cold | trim |
| Worst bitline margin against vref | 365 mV | ss_cold | column |
| sn's lowest level in an avalanche | 27 mV (ss_cold), 56 mV (ff_hot) | | dead_time |
| det's width after an avalanche | 5.65 ns (ss_cold), 4.78 ns (ff_hot) | | dead_time |
| vddh charge in the 10 ns after a window closing just after a photon | 10.3 fC | ff_hot | dead_time |
| Cathode peak in the same 10 ns | 1.46 V (no re-arming) | ff_hot | dead_time |
| Stored hit and empty node after 10 us | 0.154 V and 1.191 V | ff_hot | retention |
| Power-down current of the control logic alone | 3.16 uA of the 3.50 uA | ff_hot | pd_current |
| Sense amplifier offset, sigma | 7.0 mV | tt, 8 samples | sense_amp |
| Sampler decision lag after its clock edge | 69 ps (tt), 153 ps (ss_cold) | | sampler |

The gate_delay figure includes the sampler's lag, the replica's readout delay and the return wire,
because the trim bench measures pixel 7's own cathode. The column bench runs in about 2.5 minutes
at tt on one thread, against a budget of 90 s, and the power bench in about 27 minutes. A whole
`make test` on a clean clone took about 75 minutes on 8 cores (the spec check 69 minutes of it),
against the 30 minutes that CI aims at; the trim runs that pass their 45-minute limit set that time.


## Running it

`signoff` is a required tool: it runs the benches at every corner and holds each figure to the
specification. Only a run whose last line reads SIGNOFF PASS is signed off. Until every part is built
the verdict is SIGNOFF OPEN, with each open item listed in signoff/pending and printed by the test
command.

On a fresh machine, each of these two commands does all of its own set-up:

| Command | What it does |
|---|---|
| `make column` | builds the logic, then captures and reads two eight-row patterns with the whole column at the typical corner |
| `make test` | builds everything, runs `signoff run` on every configuration in signoff/, then the Python tests, and prints signoff/pending |

`.ci/run` calls `make test`. Other targets: `make logic-bench` and `make logic-reset` run the control
logic's own testbenches in Icarus, `make stimulus` regenerates the column bench's stimulus from its
seed, and `signoff sim signoff/kiln_gate.toml BENCH --corner tt` runs one bench while designing.
