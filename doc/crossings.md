# Crossings of the specification's ranges

The five corners of the sign-off sit at the usual extremes. The specification's ranges (-40 to 105 C,
1.08 to 1.32 V, 3.0 to 3.6 V) also allow crossings that none of them covers, so each block's shortest
bench was run once at each crossing, outside CI, with

    make crossings

which runs `signoff sim tools/crossings.toml pixel dead_time sense_amp sampler gate_gen power_switch`
at every corner of tools/crossings.toml. The run quoted here was made on 2026-12-21 with the circuits
of the commit that adds this page. The strip (pixels 0 to 3 and the sense amplifier) is the extracted
layout in dead_time, and the schematic in the pixel and sense_amp benches. The sampler and gate_gen
columns were run again on 2026-12-21 after the trim span was widened and the sampler's clock load
lightened, with

    signoff sim tools/crossings.toml gate_gen sampler --corner NAME --samples 0

at every crossing, on the schematic.

| Crossing | Process | vdd | vddh | Temperature | res, cap |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 3.0 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 3.0 V | 105 C | bcs |
| ss_hot_low | ss | 1.08 V | 3.0 V | 105 C | wcs |
| ff_cold_high | ff | 1.32 V | 3.6 V | -40 C | bcs |
| ss_cold_bcs | ss | 1.08 V | 3.0 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 3.6 V | 105 C | wcs |

## Figures

Dead time is avalanche to re-arm at 90% of vddh (at most 15 ns). The sense amplifier's margin is the
worst of its budget cases. The sampler's offset is its decision point against the replica's sense
output (budget 35 ps), and its resolution time is counted from ref with the data 1 ps from balance.
The arming edge is pixel 7's cathode at half of vddh after trig, at codes 0 and 63 of the trim; the
search needs 5.0 ns to lie between them.

| Crossing | Dead time, strip (ns) | Dead time, pixel (ns) | Sense margin (mV) | Sampler offset (ps) | Resolution (ps) | Arming at code 0 / 63 (ns) | Window at code 0 / 63 (ns) | vdd_sw settling margin (ns) | Code bits changed |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 5.51 | 3.76 | 227 | -0.6 | 1163 | 7.45 / 4.25 | 12.9 / 11.4 | 24.4 | 0 |
| ff_hot_low | 4.79 | 3.26 | 239 | -16.2 | 506 | 5.93 / 3.28 | 10.3 / 9.1 | 43.9 | 0 |
| ss_hot_low | 7.17 | 4.79 | 246 | -26.3 | 914 | 7.55 / 4.54 | 12.5 / 11.0 | 32.1 | 0 |
| ff_cold_high | 2.75 | 1.83 | 299 | -8.3 | 325 | 5.55 / 2.90 | 10.8 / 9.5 | 51.2 | 0 |
| ss_cold_bcs | 5.37 | 3.66 | 217 | 12.2 | 1111 | 7.09 / 4.09 | 11.7 / 10.2 | 29.3 | 0 |
| ff_hot_wcs | 3.96 | 2.72 | 313 | -30.0 | 353 | 6.28 / 3.24 | 12.2 / 11.3 | 47.9 | 0 |

The sense amplifier made no decision error at any crossing.

## What the crossings found

**Re-arm after the window's end at ss_hot_low.** The first run, with the first cut's 0.15u/14u
hold-off device, measured a dead time of 49 ns on the extracted strip at ss_hot_low: the recharge
pulse came after gate fell, so the pixel re-armed only in the next window. The hold-off device is
now 0.15u/7u, the figure above is 7.2 ns, and the case is kept as the row dead_time_ss_hot.

**Trim range at its end at ff_cold_high.** At the fastest point of the delay line, code 0 (the
slowest setting) armed pixel 7 only 4.93 ns after trig, so the search there ended at code 0 with no
range left. The DAC's fixed part went from 45 to 27 units and the arming MIM from 6.6 to 3.6 fF, and
code 0 now arms at 5.55 ns there, while code 63 arms at 4.54 ns at ss_hot_low, the slow end. The
window end now runs on a current from the iref pin, so its width no longer follows the code. The trim
bench at this crossing searched code 5, armed pixel 7 5.047 ns after trig and left the window 10.4 ns
wide (schematic, 2026-12-21).

**Sampler offset at ss_cold_bcs.** The decision point lay 39 ps from the replica's edge, 4 ps past
its 35 ps budget. The sampler's clock load went from 13.5 to 6 fF, which moves the decision earlier
at every crossing, and the offsets now lie between -30.0 ps (ff_hot_wcs) and 12.2 ps (ss_cold_bcs).
