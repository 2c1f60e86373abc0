# Design failures

Each note gives the symptom, the cause, the fix and the run that shows it.

## Pixel

**Recharge lost at ss_cold.** The cathode rose only to about 2.4 V, so Rq set the dead time. The 0.6 ns recharge pulse was too short for the level shifter's 1u/0.45u hv pull-down at -40 C. The pull-down is now 2u and the pulse about 1 ns at tt.

**Glitch on rch when gate fell.** Clearing det after a late photon put a 0.5 V spike on rch that half opened MR, because the 0.15u/16u hold-off device had its gate on det and coupled its edges into d1b. It now hangs from d1b with its gate on vdd, behind a small switch driven by det.

**Dead time measured outside the window.** The bench reported 47 ns at ss_cold because its photon came 2.4 ns after gate rose and the recharge fell after the window. The photon now comes 0.9 ns after gate rises.

**Empty memory drooped with every window.** An empty mem sat 0.45 V below vdd after 10 us (retention bench, ff_hot, schematic), because the gate device next to vss kicked the stack's middle node below vss at each gate fall. With the gate device on the memory side the same bench measures 0.13 V.

**Stored hit rises more than its budget (open).** A stored hit then rose to 0.15 V in 10 us against a 100 mV budget (retention bench, ff_hot, schematic). The select device leaks about 0.6 nA into it at 105 C from the precharged bitline, and each window adds charge through the gate device. A thick-oxide select device or a single det device would each remove one term, and neither is taken yet.

**Re-arm after the window's end at ss, 1.08 V and 105 C.** The crossing run (make crossings, ss_hot_low, extracted strip) measured a dead time of 49 ns, because the 0.15u/14u hold-off device needed about 5 ns to bring d1b down after det kicked it above vdd. With 0.15u/7u the case measures 7.2 ns and the five corners 3.8 to 5.5 ns (dead_time bench, extracted strip, 2026-12-21), and det still lasts 4.4 ns at ff_hot. The case is the row dead_time_ss_hot.

**Read margin lost to the select device's spread.** Under mismatch the worst bitline margin fell to 136 mV at ss_cold and 157 mV at sf_cold, against 209 and 212 mV nominal (column bench, 8 samples each, schematic with the extracted strip, 2026-12-21). With a 50 fF memory the share ends where the 0.15u/0.13u select device has little drive, so its threshold spread moved the level. The memory is now an 8u x 6u MIM (about 72 fF), with 0.3u/0.13u select, 0.3u/1u reset, 0.6u det and 0.3u gate devices. The same runs now read 335 mV at ss_cold and 300 mV at sf_cold, and the retention bench a hit risen by 74 mV with 420 mV of margin at ff_hot (schematic with the extracted strip, 2026-12-21). An empty memory droops 0.22 V at ff_hot against 0.17 V before.

**Hold-off and pulse-width nodes kicked above vdd.** At every detection d1b rose to 1.83 V at tt, 1.95 V at ff_hot and 1.99 V at fs_hot, and clrb to 1.45 to 1.54 V (pixel bench, schematic, 2026-12-21). The long device hung from the node with its gate on vdd and the switch under it, so the node between them idled near vdd and the long channel, forming from below as det closed the switch, drew charge from the node while its pull-up turned off. The switch now sits on the node with a short long device under it (0.15u/2.5u, 0.15u/1.2u) and an NMOS capacitor on each node (1u/1u, 1u/0.5u); swapping the old sizes alone shared the 0.15u/7u channel's charge with d1b and cut the hold-off to nothing (5.2 ns dead time at tt, schematic). Both nodes now stay within 0.023 V of vdd (row pixel_node_peaks), and the extracted dead time is 3.30 to 5.49 ns at the corners and 6.51 ns at ss, 105 C.

**Early hit during the arming pulse lost on the drawn pixels (not reproduced).** At fs, 1.08 V, 3.0 V, -40 C with code 20, a hit 0.73 ns after arming is stored on every drawn and schematic pixel, before and after the hold-off change, and so is a hit swept from 0.48 to 1.28 ns after arming (early_hit bench, extracted strip and schematic, 2026-12-21). With the old bench SPAD that case stopped or crawled instead, which leaves the memory measures stale. The case stays a row (window_edges_fs_cold).

## Sense amplifier

**Offset of 40 mV from kickback.** The first cut flipped 40 mV above vref at tt, because the input gate dragged the floating bitline down about 230 mV while the bench held vref stiff. The tail is now 0.5u/1u, the input gate area is halved, and vref has its own 25 fF behind 50 kOhm in the cell. The flip sits within 2 mV of vref at tt, ss_cold and ff_hot, and moves about 2 mV per fF of bitline away from 30 fF.

**Offset sweep off its levels.** Levels set through the select device moved by tens of mV between corners, an empty storage node pulled them 35 mV up at ff_hot, and ff_hot sample 12 read hit up to vref + 30 mV, so no offset was bracketed (30 mismatch samples, schematic, 2026-12-21). A bench switch opening 1 ns before sae now sets the levels in 3 mV steps over 45 mV either side of vref, and the select line is pulsed only in the storage cycles.

**Hit margin short at ss_cold.** With the first 0.15u/0.13u select device a hit risen by 100 mV left 153 mV of margin, because the share was still creeping at sae. With the pixel's present memory and select device the bench reads 311 mV at ss_cold (schematic).

**Kickback reference sized for a 30 fF bitline.** The column's bitline measures 44.6 fF at the sense amplifier (bitline_cap, tt), and on the drawn strip with that bitline the 25 fF reference put the flip 10.4 mV above vref at tt. The reference had to shrink: 20 fF gave +4.3 mV and 16.3 fF -1.7 mV (tt), -4.7 mV (ss_cold) and +1.8 mV (ff_hot). It is now 17.3 fF, drawn and in the schematic, and the sense_amp bench holds the extracted strip with the column's bitline (2026-12-21).

## Control logic

**Search stalled with an unknown acknowledge.** The testbench held rst_n low from time zero, so the flops on ref saw no reset edge. Reset is now asserted with an edge, and the reset test checks every output before the first clock.

**Yosys refused the power-down synchroniser.** The Slang front end does not map a flop with both an asynchronous set (pd) and reset (rst_n). Reset and pd now share one asynchronous set.

**Icarus could not read the kit's cell models.** Icarus rejects the edge-sensitive paths with ifnone in the kit's Verilog, so the build compiles the clock-gate cell alone.

**The stock power grid did not fit.** The platform's TopMetal ring and straps stopped the flow with PDN-0185 on the always-on part's 53 um core. Each part now has its own Metal1 rails and Metal4 straps with no ring.

**Routing the switched part took minutes.** Global routing took 178 s in pin access, because the platform's tracks miss the cells' pins (hand runs of the flow, 2026-12-21). On tracks at the cells' pitch it takes 35 s, and at 25% utilisation both parts go through the flow and timing in about 5 minutes of one core.

**sae missed setup at the slow corner.** sae_late to sae had -0.100 ns of slack (logic_flow, slow Liberty, 5% derate, extracted parasitics, 2026-12-21), because its 1.5 ns budget also held the gated clock tree's 1.07 ns. With a 2 ns budget and repair to 0.1 ns of margin it has 0.324 ns.

**A pd on the falling edge lets sae through for no time (open).** In the logic bench, pd raised on the edge that sets sae_late makes sae rise and fall in one time step (in silicon, a runt racing the isolation gate). The power-down drops that read anyway, so the reference model lets it pass.

**Hold buffers in the always-on part (open).** The first routed always-on part held 10 leaking hold-repair cells, because its inputs could change 0.2 ns after the clock. That minimum is now 0.5 ns (the earliest change comes at 0.64 ns at the fast corner). The part still holds 3 repair buffers and 12 clock tree cells that the power-down bench lacks, about 0.1 uA at ff_hot at 8 nA a gate.

## Gate generator, replica and sampler

**DAC currents in the wrong ratio.** The binary weights gave 0.92 to 0.75 of their share and the 100-unit fixed part about 30 units' worth (dac bench, tt, schematic), because narrow devices carry more current per micron. Every DAC device is now fingers of the unit width, and the worst step is 0.001 LSB.

**Operating point lost at ss_cold (open).** With an ideal source on iref, ngspice stopped at code 0 and at ss_cold ("timestep too small, trouble with node iref"), first because the iref switch could not pass 10 uA and then because nodes between off devices have no junction conductance in the OSDI models at -40 C. The switch now sits under the diode and its copies, and the gate_gen and dac benches set rshunt=1e12. Fed from the column's PMOS mirror, the generator finds its operating point at every corner (codes 0 and 32), but the ideal-source bench still failed once at ss_cold (code 16).

**Window latch in two states during the DC sweep.** The dac sweep jumped by 20 uA at a few codes, where the window latch found its set state. The dac bench holds rst_n low.

**Delay collapsed with the switch on top.** With the switch between ramp and starver, the ramp shared its charge with the starver's channel and the stages ran about five times too fast. The starver now sits on the ramp.

**Trim range missed ss_cold.** At code 32 the far-end cathode armed 9.79 ns after trig at ss_cold against 4.61 ns at tt (gate_gen bench, schematic), and the DAC LSB fell to 61 nA against 89 nA, because the 1u-long bias mirrors ran in deep subthreshold. Every bias device is now fingers of a 0.5u/4u unit at about 1 uA (LSB 96 nA at tt, 91 nA at ss_cold, dac bench), and each stage discharges a MIM ramp, so the slow corner pairs the low vdd with the large MIM. Pixel 7 then armed at 5.50 to 6.69 ns at code 0 and 3.75 to 4.65 ns at code 63 over the five corners (gate_gen bench, schematic).

**DAC steps at ss_cold.** With vbn near 0.5 V the 2u top-bit switch starved and made a 47 to 48 step of 2.5 LSB (dac bench). With switches four times wider the worst step is 0.13 LSB at ss_cold and 0.38 LSB over eight mismatch samples at tt.

**Arming pulse lost.** At code 63 (tt) the pulse was shorter than the 0.3 ns the shifters pass, and at ss, 1.08 V, 3.0 V and 105 C it was about 0.4 ns, so the cathodes armed through Rq alone and the search ended at code 63. The pulse end followed the code and got shorter when hot while the shifter got slower. It now comes from a stage starved from the iref pin, no sooner than the arm driver has been seen on, and arm_hb stays low 1.13 to 1.15 ns at tt and 1.63 ns at ss and 105 C (gate_gen bench, codes 0 to 63, schematic).

**Early photons lost behind a long arm pulse.** With the longer pulse all three early photons were lost at tt and at ss and 105 C (trim bench), because the arming device recharged a fired cathode before the gate tap rose. gate now opens when the pulse end is sent and vq is up.

**Trim range short at the crossings.** Code 63 armed pixel 7 at 5.12 ns at ss, 1.08 V, 3.0 V and 105 C, and after a first fix code 0 armed it at 4.93 ns at ff, 1.32 V, 3.6 V and -40 C, so the search ended on its rail (gate_gen bench, schematic). Part of the arming delay is a fixed charge that does not scale with the MIM. The DAC's fixed part went from 70 to 27 units and the arming and clamp-release MIMs to 3.6 and 2.7 fF. Pixel 7 now arms at 5.55 ns at code 0 at the fast crossing and 4.54 ns at code 63 at the slow one (gate_gen bench, schematic, 2026-12-21).

**Window width followed the code.** After the search the window lasted 10.6 to 13.8 ns, because the window-end stage was starved from the DAC. It now runs on one bias unit from the iref pin with a 9.8 fF MIM, and the window is 10.2 to 11.9 ns (trim bench, schematic).

**End-of-window order (open).** off_h rises 0.7 to 1.1 ns after gate falls and vq 0.3 ns later, because both come from gate's tap through the shifters. The order holds at every corner, but the gap is not the 0.5 ns of the timing table.

**vcas sagged in operation.** In the trim bench at sf_cold vcas sat at 1.63 V in the windows against 1.94 V at rest, because the 0.2 uA mirror needed about 150 ns to recover from each window's kick. The generator now runs on 2 uA with a diode four times wider.

**Search stalled in its last trial.** The first-cut sampler hung in the last trial at fs_hot, and the tt run stopped there with 'timestep too small' (trim bench, schematic). It took 867 ps to settle with the edge 1 ps from balance (sampler bench, tt), because the replica's 0.3u inverter took about 300 ps to swing the 27 fF return wire and left both input devices nearly off. The replica and the clock now each drive through a two-inverter buffer, and a bridge device between the input drains keeps both sides on the tail. Every trial now takes 870 to 1030 time points.

**Sampler still slow near balance at ss_cold.** With the edge 1 ps from balance the sampler resolves in 536 ps at tt, 352 ps at ff_hot and 1202 ps at ss_cold (sampler bench, schematic). Its time constant stays near 140 ps at any size tried, so a 2.5 ns decision needs an edge within about 1e-4 ps of balance.

**Sampler decision lag.** The sampler bench first put the decision 69 ps after the clock at tt and 153 ps at ss_cold, against 35 ps. The crossing follows the slow replica edge over 27 fF. With the matched buffers of the search-stall note above, the crossing run still found 39 ps at ss, 1.08 V, -40 C with bcs. A 6 fF clock load moves every corner earlier, and the bench now measures -30.0 ps (ff_hot_wcs) to 12.2 ps (ss_cold_bcs) over the corners and crossings (schematic).

**LSB of about 85 ps at the fast corners (open).** One LSB moves pixel 7 by 84 ps at ff, 1.32 V, 3.6 V, -40 C and 85 ps at ff_hot, against 50 ps in the edge budget, which puts the budget's sum at 175 ps against the 150 ps of the specification (gate_gen bench at the searched code and the next, schematic). A stage's delay goes as 1/I and the DAC is linear, so at the fast corners' codes 5 to 8 one unit is a large step, and a 6-bit linear DAC cannot span 3.3 and keep 50 ps there. Moving the search's threshold earlier (replica junction stand-in 20 to 24 fF, sampler clock load 13.5 to 6 fF) ends the searches at 4.91 ns (ss_cold) to 5.14 ns (ff_hot), which leaves ff_hot 11 ps inside its limit (trim bench, schematic). A trim of the ramp's MIM in place of its current would give even steps of about 40 ps by our estimate. With the charge tolerance of the note 'Edges moved with the placement of time points' the searches land at 4.922 (ss_cold) to 5.092 ns (ff, -40 C), but ff_hot sample 1 of the mismatch row lands at 5.109 ns against the 5.10 ns of gate_delay_margin_mismatch (clean-clone run at 1685de0), one LSB being 87 ps there (model_gate). The attempts on the landing, in order: the replica's junction stand-in and the sampler's clock load moved the threshold earlier; the arbiter's ref path took 35 fF in place of 51 fF, half an LSB earlier; the charge tolerance moved ss_cold into the margin and left ff_hot where it was. Moving the threshold further would take ss_cold, which lands 4.922 to 4.961 ns, out of the margin, so the row stays open until the LSB is even.

**First window after an idle stretch late.** At ff_hot and code 8 the first window after 100 ns or more without one armed pixel 7 89 ps later than the windows 50 ns apart after it (memory bench, gate generator with eight loaded pixels, schematic, 2026-12-21), so the first window of each exposure and each search trial sat apart, and the trim bench's first window read 5.139 ns. The arming starvers' sources floated between windows and crept up through the starver, and the 15-unit starvers of the window end and the latch clear kicked vbn by 65 mV at every window's end, 2.4 mV of it still there 30 ns later. The arming taps' sources are now held at vbn between windows, those two stages are starved from the iref pin with one unit each, and vbn carries 0.6 pF. The same bench then read 11 ps at ff_hot. At ss_cold (code 30) it read 29 ps, because o1 also switched the arm pulse end's and the window end's stages, whose floating sources loaded it by the time since the last window; with o1 driving the arming path alone it reads 20 ps, 11 ps after 300 ns of idle (open). Holding those two sources at the iref pin gave 12 ps but lost the trim bench's operating point at ss_cold. In the column the first window after 200 ns of idle at ss_cold then armed 30 to 90 ps apart from the next; with the charge tolerance of the note 'Edges moved with the placement of time points' the two sit 10 to 13 ps apart (trim bench, ss_cold, codes 34 to 36, 1e-16 C, 2026-12-21), so the larger figure came from the time points.

**Search landed by corner.** After that change the searched edge sat 133 ps early at sf_cold and 14 ps late at fs_hot (trim bench, schematic with the extracted strip, 2026-12-21). The replica's readout (sense inverter, two buffers, 51 fF return wire) took 356 ps at ss_cold and 138 ps at fs_hot after pixel 7's cathode crossed half of vddh, against 132 and 80 ps through the sampler's clock buffer, and the StrongARM added 70 to 110 ps of its own. The sampler is now an arbiter of two NOR gates, fed by the replica's edge and by ref through a copy of the replica's readout, with an output latch open while ref is high. The edge then landed 21 to 69 ps late, because the search keeps a bit while the edge is late and the replica's sense trips before its cathode reaches half of vddh. With 35 fF in place of 51 fF on the ref path it lands within -75 to +42 ps of 5.0 ns at the five corners (trim bench, nominal, 2026-12-21); sf_cold is earliest, where vddh is 3.6 V and the cathode takes longest from the sense trip to half of vddh.

**Window opened late by en rising just after trig.** en went into the one-shot's set gate, so en rising inside the 150 ps set pulse opened the window 60, 117 and 165 ps late for en 49, 99 and 149 ps after the edge (trigger_admission, tt, code 32, 2026-12-21). en is now latched while trig is low and held from its edge, and the one-shot fires from trig delayed behind the latch. Four inverters and a minimum keeper left a half-taken en opening a window 208 ps late at ss_cold, and a jam latch 12 ps late at ss, 105 C. With logic-size clocked inverters for input and keeper and one inverter of delay, ss_cold read 26.1 ps; with three inverters it reads 6.1 ps, and code 63 arms at 4.58 ns at ss, 105 C (trigger_admission and gate_gen, schematic).

**Window with no trig edge at ff_hot.** With a 1 ns logic output delay the trim bench at ff_hot opened a window 4.8 ns after en rose, with trig low. setb never fell: the simulator took one 0.21 ns step across en's whole edge, in which en, switching the middle of the set gate's stack, emptied the stack's upper nodes (left near 1.0 V by a refused trigger) just under setb, and the latch came out set. A gate generator deck with a smooth en and a 1 ns step did the same; with the en latch, en drives only the latch's input and the same deck does not flip (2026-12-21).

**Operating point lost at ss_cold.** After the delay-line changes the trim bench at ss_cold failed its operating point ('timestep too small', gmin and source stepping failed), and small changes to the generator moved the failure in and out. The decks started with rst_n high, so the window latch and the tap logic were free in the operating point. The trim and wake decks now hold reset through it, as the column deck does, and release it before the edge that the co-simulated flops need.

**Edge jitter over its 10 ps term (closed).** The jitter estimate read 11.7 ps rms at ss_cold and 10.2 ps at fs_hot (jitter bench, code 32, schematic, 2026-12-21), set by the arming ramp's 3 ns at about 2 uA. With the arming MIM at 4.9 fF and vbn decoupled, the ramp runs at 3.6 to 4.2 uA for 2.8 to 3.1 ns, and the estimate reads 8.6 to 9.2 ps at the five corners (make jitter, 2026-12-21).

## Column and benches

**Reset at time zero.** With rst_n low from time zero the trim bench kept code 32 with busy high (en at X in Icarus), and with rst_n high the gate_gen bench found the window latch set at ss and 105 C and two column mismatch runs found no operating point. The trim bench now pulls rst_n low at 2 ns, the gate_gen bench holds reset through the operating point, and the column deck holds rst_n low through it, raises it at 1 ns and lowers it at 2 ns.

**Column runs stopped under mismatch.** The clean-clone run of 2026-12-21 lost tt sample 1 and ss_cold sample 3 to 'timestep too small' 3 ns after the trigger. The column deck now steps at most 0.5 ns, and all 18 ss_cold and sf_cold runs read both patterns.

**Icarus shim reported time reversals.** With a 1 ns step the shim printed "time reversal in Icarus Shim VPI", which voids a run, because it reports any step back longer than the RTL's 1 ps precision. The co-simulation build compiles the RTL and cell models at a 1 ns precision (build/logic/cosim).

**Timestep too small with the clock on the bench's grid.** The trim bench stopped at phase 0 at tt and ss_cold, because the clock's events fell on the corners of the trig and ref sources. The clock now rises 1.3 ns after the bench's 10 ns grid plus the phase, and every run sets rshunt=1e12.

**Trim and wake runs stopped a few ns after a trigger.** With a 2 ns largest step, trim runs stopped with 'timestep too small' 2 to 3 ns after a trigger at sf_cold, ff_hot (node vref) and ss at 105 C (node xiref.bias), as did tt mismatch samples and the wake run at sf_cold, and the fs_hot trim run crawled past 20 minutes. The cause is not proven, but the stops come where a long step is cut back onto a source corner or a co-simulated event. At 0.5 ns every trim corner, sample and phase ran through in about 210 s, and the wake deck at ss_cold needed 0.25 ns.

**Decks ran the transient twice.** In batch mode ngspice runs a .tran line again after a control block has run it, which doubled the trim and wake decks' time and failed their .meas lines. Those decks now run and measure in the control block alone, and the power bench's decks end theirs with quit. Decks of that shape elsewhere still take twice the time they need.

**Early photons on the drawn strip.** The extracted strip has no hierarchical mem node, so the trim bench's probes of pixels 0 and 2 failed. The early photons now go to pixels 4, 5 and 6, and pixel 7 stays dark.

**Logic outputs late, and a column stop at fs_hot sample 2 (open).** The column bench at ff_hot sample 6 stopped with 'timestep too small' at 827.5 ns as the hit crossed into the co-simulated logic. At a 1 ns precision Icarus takes an input up to a nanosecond late (sae 6.67 to 7.12 ns into the period at a 0.5 ns step, against 6.43 ns at 1 ps, column bench, tt, schematic), and d_cosim shortens the analog step after each output. Three attempts are recorded:
- A 1 ps precision ran through, but the shim printed 'time reversal', which voids a run.
- A 100 ps output delay let ff_hot sample 6 read both patterns (292 mV of margin), but the next clean-clone run stopped at fs_hot sample 2, 665.8 ns in, at a cut 33 ps after an output.
- A 1 ns output delay gave fs_hot sample 2 415 mV of margin, but the trim bench at ff_hot then opened a window with no trigger at 2298 ns (gate delay -2.2 ns, schematic).

That window is not explained, so the RTL keeps 100 ps and fs_hot sample 2 stays in signoff/pending. The lag moves the bitline margin by under 1 mV at tt.

**Column run over its CPU budget (closed).** A column run took about 6 minutes at tt with a 0.1 ns largest step, against 90 s. Nearly all the time goes into the kit's MOS models, and the iterations into events (about 250 a trig and ref pair, 130 a photon). The attempts, in order:
- A 2 ns step, KLU and clk as a digital event stream brought it to about 2.5 minutes.
- At the 0.5 ns step that the mismatch stops need it took 18,500 iterations, and a 2 ns step saved only 15% of them.
- The trapezoidal method saved 16% more but changed one trim decision at sf_cold (code 28 in place of 16).
- Looser abstol and vntol saved 3%.
- A leaner stimulus (bursts of trig and ref, two photons a pattern) gave 13,500 iterations, 80 s at tt on a loaded machine (column bench, schematic with the extracted strip, 2026-12-21).
- A 1 ns step stopped 3 of 21 corner and mismatch runs (ff_hot, ss_cold sample 8, sf_cold sample 3).
- A tighter chgtol made a column run 58% longer.

At 0.5 ns, with the present pixel and gate generator, a run took about 15,000 iterations, 101 s alone on one core at tt, and 150 s on the same deck later that day. On the machine of the later runs the same deck took 51 s at tt, 76 s with the charge tolerance of the note 'Edges moved with the placement of time points' (two runs side by side), and 75 to 80 s with the 20 ps SPAD state (four side by side, tt, fs_hot, ss_cold and ff_hot samples, 2026-12-21), inside the 90 s.

**Trim and wake edges off with a 1 ns step.** With a 1 ns step the wake bench at sf_cold put one window 0.12 ns early, so the wake-up time jumped from 647 to 847 ns. Trim runs stopped at ff, 1.32 V, 3.6 V, -40 C, at tt with trig 7.5 ns off the clock and in five of eight tt mismatch samples, and at one code moved pixel 7 by up to 86 ps (ff_hot, code 8). The ramps' inverters sit on nodes of a few fF, so the largest step sets each stage's error. At 0.5 ns those trim runs go through and the windows came within 40 ps of a 0.25 ns run; the note below finds that the step was not what set the error.

**Edges moved with the placement of time points.** At ss_cold the search landed at 4.855 ns and at ss, 105 C at 4.791 ns, the wake's first window at ss_cold came 215 ps early, and one code's window moved by up to 61 ps from one trigger to the next (trim, ss_cold, code 34, clean-clone run at a4abc8c, 2026-12-21). The step crossed the ramp inverters' switching in strides of 0.3 to 0.5 ns: ngspice's truncation check never asks a charge to be closer than reltol times chgtol, and its 1e-14 C is more than any node of the column holds. gate_step missed it, as halving the step moved the edge 3 ps while the tolerance alone moved it 25 ps. With 1e-15 C in every deck the same window repeats within 15 ps and ss_cold lands at 4.953 ns (dev runs, 2026-12-21); at 1e-15 C an edge still sat 10 ps from a run at half the step and 1e-17 C, so the trim, wake and admission decks take 1e-16 C, and gate_step now holds them against half the step and a tenth of that (0.71 ps at tt, clean-clone run at 1685de0). Column runs take 1.5 times as long and trim runs 1.8 to 2.3 times.

**Power-down run stopped after the wake at ff_hot.** The pd_current bench (ff_hot, schematic) stopped with 'timestep too small' at 519 ns at node vref, which the deck drove through 1 kOhm with no capacitance. vref now carries the column bench's 20 fF wire.

**Power-down current over its limit (open).** The pd_current bench (ff_hot, schematic) measured 3.50 uA against 2 uA, of which the control logic leaked 3.16 uA against its 0.5 uA share. The code must be held through power-down, so fewer always-on cells and a switched supply for the rest were the candidates. The figures with the switched supply are under Power domains.

**CI over 30 minutes (open).** With the model benches, the logic flow and the DAC fault, the clean-clone run took 30 m 54 s on 8 cores at c7ec015 and 32 m 44 s at 4de337a. signoff starts the power bench, about 10 minutes long, only once every column, trim, wake, gate-line, dead-time, power-down and retention run has started, about 20 minutes in. The attempts, in order:
- Starting the power bench's logic deck at 640 ns in exposure cut it from 600 s to about 400 s, and the run from 31.5 minutes (2026-12-21) to 28 m 58 s (83c42ae).
- Judging the DAC fault on model_agreement_tt alone brought the three faults to 28 s.
- Running the power-switch rows ahead of the retention margin's runs took another minute off.
- A reltol of 2e-3 in the logic deck saved only 10% and moved the logic's charges by 6%, so it was not kept.

The next lever is the 480 ns wake-up hold-off at the start of every co-simulated deck, which needs the wake bench to show the bias settled sooner at every corner. With the charge tolerance of the note 'Edges moved with the placement of time points' the run took 42 m 22 s at 1685de0 (2026-12-21), as trim, wake and column runs take 1.5 to 2.3 times as long.

**End of capture ahead of gate falling.** The window_end bench steps a hit through the last 3 ns before gate falls. The last hit that still reads as a hit comes 695 ps (ff_hot) to 1587 ps (ss_cold) before gate falls, with a blur of 138 to 403 ps, because the gate and det stack empties 72 fF in 1.6 to 2 ns at the cold corners (window_end, schematic with the extracted strip, 2026-12-21). The window is 10.4 to 12.3 ns long, so capture still spans 10 ns. Then, with the charge tolerance of the note 'Edges moved with the placement of time points', the trim bench at sf_cold read its hit 14.0 ns after trig on drawn pixel 3 as empty (220 mV on the wrong side), 1.9 ns before gate fell (trim, sf_cold, code 14, 2026-12-21). The stack is now twice as wide (0.6u gate, 1.2u det device, drawn and schematic): the last stored hit comes 1135 ps (ss_cold) and 932 ps (sf_cold) before gate falls with a blur of 188 and 156 ps, the same trim run reads every bit with 341 mV of margin, and a stored hit rises 81 mV in the retention bench against 76 mV, with 353 mV of margin (window_end, trim and retention, schematic with the extracted strip, 2026-12-21).

**Trim run stopped as the window closed at ff_hot.** After the delay-line change the nominal trim run at ff_hot stopped with 'timestep too small' at 1.319 us, 19 ns after a search trigger, as pixel 7's cathode was clamped back to 0 V onto the bench SPAD's knee. With the smooth SPAD model the same run reaches its end (trim bench, ff_hot, 2026-12-21).

**Bench SPAD resting on its own knee.** The bench SPAD took its current as max(v - 12, 0) / 1k and set its latch on v(cath, anode) > 12 V, and an unarmed pixel clamps its cathode at 0 V, which is exactly 12 V across the junction. ngspice cut its step to nothing there (the patterns run at fs_hot sample 2 at 665.8 ns), and an avalanche held up by the arming device crawled through the hard 100 uA hold level (early_hit deck, fs, 1.08 V, -40 C: no progress past 35.78 ns in 10 minutes). The model is now smooth: a 5 mV knee, a photon that sets the latch only above 0.5 V of excess bias, and a hold term gated by the state's own sigmoid, so the off state cannot fire by itself. The first smooth version overflowed in the operating point (fs_hot samples 1, 3 and 5), so the excess bias is bounded at 100 V. The spad_check bench held its known answers (fires, quenches in 117 ps at 94.6 uA, recovers in 9.95 ns, ignores a photon when unarmed; 136 ps, 92.5 uA and 9.98 ns at tt with the 20 ps state of the note 'Column runs stopped as a photon set the bench SPAD'), fs_hot sample 2 reads both patterns with 415.9 mV of margin, and a column with every hit inside the arming pulse runs in 89 to 94 s at ff_hot and sf_cold (column and column_arm_photons, schematic with the extracted strip, 2026-12-21).

**Stops as a window closes (open).** Runs stop with 'timestep too small' ('cause unrecorded') 17.8 to 18.8 ns after a trigger, on the first step into the window latch's flip as clr falls, with win still high and no output of the logic due: trim at ff_hot under seed 4242 (1768.50 ns), the power deck at tt at a 1 ns step (718.77 ns), and the wake deck at ff_hot (1018.59 ns, clean-clone run at 1685de0, 2026-12-21). Each repeats from its own folder. Tying the logic's win input to 0 V carries the same deck through; hysteresis of 0.4 to 0.6 vdd on the logic's input bridges does not, nor did a kit buffer on every logic input or squaring the latch-clear ramp (kept, see the note on the trim runs at tt below). So the stop needs win's edge to enter the co-simulation on that step, though the logic only registers win on its gated clock. The power deck now steps 0.5 ns as every other co-simulated deck does; the wake stop stays in signoff/pending.

**Column runs stopped as a photon set the bench SPAD.** With the charge tolerance of the note 'Edges moved with the placement of time points', 6 of 40 patterns runs stopped with 'timestep too small' (clean-clone run at be6a3d5, 2026-12-21): tt sample 4 at 1009.72 ns, 0.03 ns into pixel 5's photon, with the SPAD's state at 0.0004, fs_hot samples 2 and 3 at photons too, ss_cold sample 5 and ff_hot sample 6 as the window closed, and sf_cold sample 5 in its operating point. The SPAD's latch state had a 5 ps time constant behind a sigmoid of gain 10, so it regenerated in about 0.6 ps, far faster than an avalanche builds up. With a 20 ps state (and the hold threshold at 0.12 V, so the avalanche still ends near 93 uA at tt, spad_check) those five transient runs read both patterns with 341 to 419 mV of margin (reruns of the same decks, 2026-12-21), and sf_cold sample 5 found its operating point in a fresh run.

**Second draw after the tolerance and SPAD changes.** With seed 4242 and 8 samples at ss_cold and ff_hot (outside CI, 2026-12-21, schematic with the extracted strip) the column reads both patterns in 16 of 16 runs with 338.6 to 341.6 mV (ss_cold) and 406.9 to 410.6 mV (ff_hot) of margin, and the trim search lands at 4.907 to 4.954 ns (ss_cold) and 4.986 to 5.070 ns (ff_hot), all inside gate_delay_margin's 4.90 to 5.10 ns, with no stop. The configuration's own draw misses at ff_hot sample 1 (5.109 ns, see the LSB note).

**Missed hit at ss_cold under a second draw (closed by the second-draw runs above).** With the smooth SPAD, ss_cold seed 4242 sample 6 read one bit wrong (pixel 0, drawn): the avalanche quenched near 0.1 V, the cathode sat at 0.18 to 0.34 V and the sense node dipped only to 0.24 V, so det never set (column, schematic with the extracted strip, 2026-12-21). The old model re-fired for the whole 0.2 ns photon and held the cathode at 0.03 V, which stored the hit. The sense inverter and keeper against the cascode at 1.08 V and -40 C are marginal under mismatch.

**Trim runs stopped at tt as the window latch cleared.** With the latch clear starved from the iref pin by one unit, its ramp fell at about 0.2 V/ns into the window latch, and the nominal trim run at tt stopped with 'timestep too small' at 1520.6 ns, 20.5 ns after a search trigger, and tt sample 8 at 1070.2 ns (clean-clone run, 2026-12-21). Two inverters now square the ramp before it clears the latch, and the same tt run reaches its end (code 13, 5.042 ns, trim bench, schematic with the extracted strip).

**Early photon on pixel 7 read as a hit.** The trim bench's photon at 4.6 ns lasted 0.4 ns, and at ss_cold the arming ramp had started before it ended, so the SPAD fired as it armed: pixel 7 read a hit and its cathode crossed half of vddh 8.4 to 9.0 ns after trig at ss_cold, sf_cold and tt sample 4 (clean-clone run, 2026-12-21). The photon is now 40 ps long and ends at 4.62 ns.

**Jitter deck's operating point at ss_cold.** The jitter bench released reset in its DC value, so the window latch was free in the operating point, which failed at ss_cold. The deck now holds reset through it, as the trim deck does.

## Strip layout

**Extracted pixel never set its latch.** In the first drawn strip the dead_time bench (tt, extracted) read 48.9 ns, as det never rose and the pixel re-armed only in the next window, because every inner net carried 15 to 20 fF of wiring and a check 0.05 um too strict pushed all risers to one half of the tile. Risers now go nearest their terminals, nets share tracks, and the pixel shrank from 57 to 37 um.

**Hold-off missed the window on the extracted strip.** At ss_cold the recharge came after off_h had clamped the cathode (48.9 ns), and stripping one net's wiring at a time showed that d1b's 7.8 fF alone decided it. d1b is now one track of 2.2 fF, and the extracted dead time is 6.3 to 8.6 ns over the five corners.

**Little margin at ss_cold (open).** At ss_cold the extracted cathode crosses 90% of vddh only about 0.3 ns before off_h returns, and a later recharge would re-arm the pixel only in the next window. Most of that time is d1b's 4.5 ns to mid-supply after the 14 um hold-off device kicks it 0.7 V above vdd. A wider recharge inverter or a shorter hold-off device would buy the margin back, and the hold-off device has since gone to 0.15u/7u (see Pixel).

**Cathode swing pumped the stored hit.** On the extracted strip a stored hit rose 0.59 V in 10 us, leaving 29 mV of margin (retention bench, ff_hot), because the stk node ran 0.4 fF from the quench resistor's cathode contact. With the contacts at the far end of the row the hit rises 76 mV (357 mV of margin).

**Bitline capacitance.** On Metal4 between two column lines the bitline carried 39 fF of wiring, and alone at the tile's edge it carries about 21 fF. Note that the drawn pixel is 37.4 um tall (36.6 um before the wider memory stack), so the column netlist's wire estimates for pixels 4 to 7, made for 20 um, are low.

## Power domains

**Isolation conducted while vdd_sw sank.** After an entry from operation the pd_current bench (ff_hot, schematic, 2026-12-21) measured 2.11 uA against 1.37 uA after power-up straight into power-down, because synthesis had put inverters driven from vdd_sw ahead of the isolation (nand2b cells on rst_b, pre_b and busy, and the code's top bit). Those lines are now active high into NANDs, with the top bit's inverter placed by hand after its mux, and the bench measures 1.25 uA, 0.84 uA of it in the always-on part.

**Timestep too small while vdd_sw ramps.** The power switch bench at ss_cold (schematic) stopped with 'timestep too small' 24 ns after the header closed. Both decks now hold the largest step (0.2 ns power switch, 0.5 ns power-down), and power_down measured 1.254 uA at ff_hot either way (pd_current bench, 2026-12-21).

**Power bench over its time.** The power bench (about 2,400 transistors, about 140 ms a time point) had not finished after 30 minutes, and its logic netlists alone cost about 0.6 s of one core a nanosecond at tt. Its limit is now 90 minutes, and its logic deck starts in the state the wake-up leaves (.ic on the named flops), counts 600 ns of steady exposure as six repeats of the 100 ns before it, and leaves out the header (under 3% drop).

**Wake-up state not set by name.** The first such deck read no dvalid, because synthesis had stored the flops that reset to 1 inverted under other names. Every switched flop now resets to 0, synthesis keeps the job encoding, and the bench fails if a flop it sets is missing.

**Logic's share of active power over its budget (open).** The power bench (tt, schematic, 2026-12-21) first measured 209.0 uW against 200 uW, 45.9 uW of it in the logic against a 20 uW share, because every flop on the free-running clock costs about 1 uW. With the job machine, the win synchroniser and the search registers on gated clocks it measures 35.6 uW for the logic and 198.7 uW in all. In steady exposure the switched part still draws about 16 uW, mostly in the seven request flags and the clock gate on the free-running clock.

**Full gating over 200 uW (open).** With 20 windows in a microsecond and no read the power bench first read 199.6 uW (tt, clean-clone run, 2026-12-21), and with the charge tolerance of the note 'Edges moved with the placement of time points' it reads 211.5 uW, and the measured microsecond of the active_power row 197.0 uW; at a tenth of that tolerance the two read 211.5 and 197.2 uW (power, tt, schematic, 2026-12-21), so the bench holds its figures within 0.2 uW. A column deck at a fixed code (tt, no photons) draws 1.30 pC from vddh a window in the gate generator, 0.77 pC in the eight pixels' arming and 0.10 pC in the replica; the generator's drive lines hold about 0.55 pC of it. The attempts:
- The vcas mirror's reference branch now runs on one 1 uA unit with a 1:2 PMOS mirror, so vcas keeps its 2 uA: 193.9 and 208.4 uW (kept).
- Shifter loads of 0.3u/0.6u in place of 0.3u/1u saved 0.5 uA of vddh at tt and cost 0.2 uA at sf_cold (not kept).
- A vq driver of 1.5u in place of 3u saved 1.3 uA of vddh in the generator but the pixels drew 0.5 uA more through the slower vq (not kept).

The replica arms in every window though only the search needs it, about 13 uW with its readout; gating it takes a search line from the logic to the column.

**vdd_sw droop is mostly the header's drop (open).** At ss_cold vdd_sw sits 27 mV under vdd with the switched part clocked, and 35 mV after a running clock edge (power_switch, schematic, 2026-12-21). Ten sg13g2_inv_1 at 1.08 V less 40 mV are 12.3% slower at ss -40 C and 9.5% at ss 105 C (droop_derate), against the flow's 5% derate, which would take 0.32 ns of the sae path's 0.324 ns of setup slack. A 144 um header gave 21 mV and 6.5%, and was not kept until its power-down leakage is measured.

## Model

**Dark correction at 105 C rests on the armed time (open).** At ff_hot and fs_hot the dark counts are 2.3 to 2.6 times the lowest applied rate. The model takes the armed time at code 32 (10.52 ns at ff_hot, against 10.93 ns at the searched code 8, model_rate gate deck, schematic, 2026-12-21), so a chip correction with that figure would read the rate about 9% high, while the model's own figure is unaffected. On the chip the dark mean must come from a dark frame or from the armed time at the searched code.

**Monte Carlo over its time.** Sorting every event by time took 16 s for the eight rates. With events in pixel-frame order it takes about 10 s.

**Hit rise read high at a coarse step.** At ff_hot the strip deck measured a hit rising 26.3 mV/us with a 1 ns step against 25.1 mV/us with 0.05 ns (model_rate strip deck, extracted strip, 2026-12-21). We kept 1 ns, since the error moves the margin by under 1 mV. Over 10 us the straight-line droop gives 263 mV where the retention bench measures 74 mV, so it is meant for frames of about a microsecond.

**Arming tap is not C x V_switch / I.** The first gate model missed the transistor delay by up to 3.3% (fs_hot), because the dip of vbn and the starvers' channel charge cost more at high current. The model now takes a stage's delay as I^-alpha, with alpha 0.55 to 0.64, and misses by at most 0.72% (model_gate bench, schematic, 2026-12-21).

**Operating points took a third of the column decks.** Stepping the code by alter cost about 500 Newton iterations of operating point a code. Seeded with .nodeset lines from the calibration deck, each takes about 25, and a model_gate run takes 39 to 45 s a corner (2026-12-21).
