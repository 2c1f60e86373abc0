# Design failures

Each entry gives the symptom, its cause and the fix, block by block.

## Pixel

**Recharge lost at ss_cold.** The cathode rose only to about 2.4 V and passive recharge finished the job, so the dead time was set by Rq. The recharge pulse lasted about 0.6 ns, while the level shifter's pull-down, a 1u/0.45u hv NMOS with 1.08 V on its gate at -40 C, needed longer than that to take MR's gate low. We widened the pull-down to 2u and lengthened the pulse to about 1 ns at tt with a longer pulse-width device.

**Glitch on rch when gate fell.** With a photon 1 ns before the window ended, clearing det kicked d1b from 1.6 V down to 0.1 V and put a 0.5 V spike on rch, which half opened MR after the window and drew charge from vddh. The hold-off device was a 0.15u/16u NMOS with its gate on det, and its gate capacitance coupled every det edge into d1b. The long device now hangs from d1b with its gate on vdd, in series with a small switch driven by det, and the pulse-width stage is built the same way.

**Dead time measured outside the window.** With the photon 2.4 ns after gate rose, the recharge at ss_cold came after gate fell, and the clamp then held the cathode, so the bench reported 47 ns. The photon in the dead-time case now arrives 0.9 ns after gate rises, which leaves room for the slowest hold-off inside the window.

**Empty memory drooped with every window.** The retention bench at ff_hot (schematic) measured an empty mem 0.45 V below vdd after 10 us, and the stored hit had been driven below vss at the same rate, so the loss did not depend on the stored level. The stack had the gate device next to vss. Its channel charge kicked the floating node between the two devices about 0.2 V below vss at each gate fall, and the det device, with its gate at 0 V, then conducted from mem until that node recovered. With the gate device moved to the memory side, the same bench measured the empty mem 0.13 V below vdd.

**Stored hit rises more than its budget (open).** After that change the retention bench at ff_hot (schematic) measured a stored hit at 0.15 V after 10 us, against a budget of 100 mV of rise, although both rows still read right. The bitline is held precharged through the exposure, so the select device leaks about 0.6 nA into a hit at 105 C, and each window adds a little charge through the gate device. A thick-oxide select device or a single det device in place of the stack would each remove one of the two terms; neither is taken yet.

**Re-arm after the window's end at ss, 1.08 V and 105 C (drawn strip).** The crossing run (make crossings, ss_hot_low) measured a dead time of 49 ns on the extracted strip, because the recharge pulse came after gate fell and the pixel re-armed only in the next window. On the drawn strip det kicks d1b about 0.4 V above vdd as it rises, and the 0.15u/14u hold-off device then needs about 5 ns at 105 C to bring d1b down to the recharge inverter's trip point. A 10u device still missed the window. With 0.15u/7u the same case measures 7.2 ns, the five corners 3.8 to 5.5 ns (dead_time bench, extracted strip, 2026-12-21), and det still lasts 4.4 ns at ff_hot, more than twice the time the stack needs to empty the storage node. The case is kept as the row dead_time_ss_hot.

**Read margin lost to the select device's spread.** The column bench read every bit right, but under mismatch the worst bitline margin against vref fell to 136 mV at ss_cold and 157 mV at sf_cold (8 samples each, schematic with the extracted strip, 2026-12-21), against 209 and 212 mV nominal. With a 50 fF memory and the column's 45 fF bitline, a hit can only pull the bitline to 0.47 vdd, about 240 mV under vref at 1.08 V. Near that level the 0.15u/0.13u select device has almost no gate drive left, so the share was still creeping at sae, and the device's threshold spread (28 mV sigma) moved the level by tens of mV. A wider select device settles, but a 1u/0.13u device leaks 1.0 nA into a stored hit at ff_hot against 0.29 nA, and a longer channel leaks more still in this kit (1.8 nA for 0.3u/0.3u, each from a single device's operating point with 1.32 V across it), so neither fits the retention budget. We made the memory an 8u x 6u MIM (about 72 fF), which brings the share's end to about 0.38 vdd, where the select device still has gate drive. The select device is now 0.3u/0.13u, which leaks no more than the 0.15u device because of the narrow-width threshold shift. The reset device went to 0.3u/1u so it still resets the memory within the frame reset, and the det device to 0.6u so the stack still empties it in about 2.2 ns at ss_cold. The gate device stays at 0.3u, because part of its channel charge pumps a stored hit at every window: with 0.45u gate and det devices the hit rose 85 mV at ff_hot, against 74 mV with the 0.3u gate device and the 0.6u det device. The same column runs (0.5 ns largest step, 8 samples each) now read a worst margin of 335 mV at ss_cold and 300 mV at sf_cold, and the retention bench at ff_hot a hit risen by 74 mV with 420 mV of margin (both on the schematic with the extracted strip, 2026-12-21). The weakest bit is pixel 4's hit in the second pattern. Its photon comes 2.8 ns before gate falls, so the stack has only just emptied the memory when the window closes. The sense amplifier bench now uses the pixel's own memory and select device, and reads a hit risen by 100 mV with 311 mV of margin at ss_cold (schematic). An empty memory now droops 0.22 V at ff_hot, against 0.17 V before, through the wider det device, which is still far from the level where the select device would conduct.

## Sense amplifier

**Systematic offset of 40 mV from kickback.** The first cut had a 2u/0.13u tail and 4u/0.5u inputs, and the decision flipped 40 mV above vref at tt. As the tail pulled the pair's source node down, the input gate dragged the floating bitline down by about 230 mV within half a nanosecond, while the bench held vref stiff. We made the tail weak (0.5u/1u), halved the input gate area, and gave vref its own 25 fF behind 50 kOhm inside the cell, so both inputs take a like kick. The flip now sits within 2 mV of vref at tt, ss_cold and ff_hot, and moves by about 2 mV for every fF the bitline is off from 30 fF.

**Offset sweep missed at the corners.** Setting the bitline near vref by charge sharing through the select device gave levels that moved by tens of mV between corners, because the select device cuts off near vdd minus its threshold and the share stalls there. The sweep levels now go onto the bitline through a bench switch that opens 1 ns before sae, in 3 mV steps around vref.

**Hit margin short at ss_cold.** With the pixel's 0.15u/0.13u select device, a hit risen by 100 mV left the bitline at 0.60 V against a vref of 0.756 V, a margin of 153 mV. The share is still creeping when sae rises, because the select device runs out of overdrive as the bitline falls. A 1u/0.13u select device reaches 0.53 V and 227 mV of margin, so the sense amplifier bench uses that size.

**Swept levels pulled up at ff_hot.** An empty storage node at vdd stayed connected through the select device during the sweep and pulled the bitline 35 mV above its set level. The select line is now pulsed only in the four storage cycles.

**Offset beyond the sweep at ff_hot.** Under mismatch (30 samples, schematic, 2026-12-21), ff_hot sample 12 read hit at every swept level up to vref + 30 mV, so the bench bracketed no offset and its run failed. The sweep now runs from vref - 45 mV to vref + 45 mV in the same 3 mV steps, and the samples inside the old range read the same offsets as before.

## Control logic

**Search stalled with an unknown acknowledge.** The first testbench held rst_n low from time zero, so no reset edge reached the flops clocked by ref, and the toggle handshake stayed unknown. The testbench now asserts reset with an edge, and the reset test checks every output before the first clock.

**Yosys refused the power-down synchroniser.** A flop with both an asynchronous set (pd) and an asynchronous reset (rst_n) is two asynchronous loads, which the Slang front end does not map. Reset and pd now share one asynchronous set (reset looks like a power-down), which also makes the wake-up hold-off follow every reset.

**Icarus could not read the kit's cell models.** The kit's Verilog file uses edge-sensitive paths with ifnone, which Icarus rejects. The build cuts the clock-gate cell out of the file and compiles that alone.

**The stock power grid did not fit either part.** The platform's grid puts a ring and straps on TopMetal1 and TopMetal2, and on the always-on part's 53 um core the flow stopped at the grid with PDN-0185 (insufficient width for the straps). Each part now has a grid of its own, Metal1 rails and Metal4 straps with no ring, in a core margin of 2 um.

**Routing the switched part took minutes.** With the platform's routing tracks, global routing of the switched part took 178 s (hand runs of the flow, 2026-12-21), nearly all of it in pin access, because the tracks miss the cells' pins. On tracks at the cells' pitch (0.48 um across, 0.42 um up on Metal1 to Metal5) it took 35 s, and detailed routing 154 s at 35% utilisation. At 25% utilisation and a place density of 0.45, detailed routing takes 92 s and both parts go through the flow and the timing in about 5 minutes of one core.

**sae missed setup at the slow corner.** The first routed switched part had -0.100 ns of setup slack (logic_flow command, slow Liberty, 5% derate, extracted parasitics, 2026-12-21) from sae_late to the sae port. That path starts on the falling clock edge, and its budget of 1.5 ns held the gated clock tree's 1.07 ns as well. The sae budget is now 2 ns in the switched part, 1 ns through the isolation gate and 1 ns for the sense amplifier's decision, and the flow repairs setup with a margin of 0.1 ns. The same path then had 0.324 ns, the least setup slack of either part.

**A pd on the falling edge lets sae through for no time.** In the logic bench, pd raised on the falling clock edge that sets sae_late makes sae rise and fall again in the same time step, before isolation takes it. In silicon this is a runt on sae racing the isolation gate. The read it belongs to is dropped by the power-down in any case, so the reference model lets that zero-width pulse pass (open).

**Hold buffers in the always-on part.** The first routed always-on part held 10 delay cells from hold repair, each leaking in power-down, because its inputs from the switched part were allowed to change 0.2 ns after the clock. The switched part's earliest output change comes 0.64 ns after the clock at the fast corner, so that minimum is now 0.5 ns, and the reset into the switched part gets 0.3 ns against the always-on part's 0.42 ns. The routed always-on part now holds 3 repair buffers and 12 clock tree cells that the netlist of the power-down bench does not have, about 0.1 uA at ff_hot by the first cut's 8 nA a gate (open).

## Gate generator, replica and sampler

**DAC output current in the wrong ratio.** The first supply-current sweep (dac bench, tt, schematic) showed the binary weights delivering 0.92 down to 0.75 of their nominal share and the 100-unit fixed device only about 30 units' worth, so code 0 gave almost twice the code-32 delay. The 0.4u-wide units carry more current per micron than the wide devices because of the narrow-width threshold shift. Every DAC device is now drawn as fingers of the unit width (one device, ng = 2 to 100), and the same sweep measured a worst step of 0.001 LSB.

**Operating point lost at code 0 and at ss_cold.** ngspice stopped with "timestep too small, trouble with node iref" when the bench drove iref from an ideal current source. At ss_cold the iref switch, a 4u/0.13u NMOS with 1.08 V on its gate and the pin near 0.55 V, could not pass 10 uA, so the source had nowhere to go. The switch is now 10u wide and the iref diode 16u/1u, which keeps the pin near 0.4 V. The gate_gen bench still needs `.option itl1=500` and a nodeset of 0.5 V on iref, and a column deck that feeds iref the same way will likely need them too.

**Window latch in two states during the DC sweep.** The dac sweep jumped by 20 uA at a few codes because the window latch and the line found the set state as a second operating point. The dac bench holds rst_n low, which leaves the bias untouched and the latch clear.

**Arming pulse lost at the fast codes.** The shifter chain swallows an arming pulse shorter than about 0.3 ns, so at code 63 arm_hb never fell and the cathode armed late through Rq alone. Stage 6 was made slower, and at the current sizes the pulse is 0.70 ns at code 32 (tt). It still vanishes at code 63 (tt), so the pulse needs a minimum width that does not scale with the trim (open).

**Trim range misses ss_cold (open).** At code 32 the far-end cathode arms 4.61 ns after trig at tt, 3.72 ns at ff_hot and 9.79 ns at ss_cold (gate_gen bench, schematic). The line delay goes roughly as the starving current to the power of 1.45, not 1, and at ss_cold the DAC LSB current drops to 61 nA against 89 nA at tt (dac bench, supply current), because the iref mirror into the DAC reference runs with little drain voltage at 1.08 V. The delay also includes the time each ramp needs to reach the threshold of the next stage's unstarved device, which moves with the corner. Neither has been fixed.

**Sampler decision lags the clock (open).** The sampler bench puts the decision point 69 ps after the clock edge at tt, 153 ps at ss_cold and 33 ps at ff_hot, against 35 ps. A mid-rail reference in place of the inverted data gave 76 ps at tt, and delaying the data through two inverters overshot to -60 ps, so both were dropped. At tt the replica's inverter falls about 75 ps after its cathode crosses half of vddh, which cancels most of the lag in the trim loop, but not at the corners.

**Bias mirrors in deep subthreshold.** The LSB loss at ss_cold came from the mirrors, not from drain headroom. The first cut biased 1u-long devices at 0.15 to 0.33 V of gate voltage, and a single-device sweep showed a 2.35u copy of a 6.6u/1u diode carrying 0.20 of the diode current at ss_cold instead of 0.36, while a copy with 1.2 V on its drain carried 1.8 times the diode current at ff_hot. Every bias device is now a number of fingers of one 0.5u/4u unit at about 1 uA, which sits at 0.43 V (tt) to 0.49 V (ss_cold). The DAC LSB now measures 96 nA at tt and 91 nA at ss_cold (dac bench, supply current, schematic).

**Trim range closed at every corner.** The delay line is now five stages of a starved current discharging a MIM ramp, each followed by an inverter, so a stage takes about C x vdd/2 / I. The slow corner pairs the low vdd with the large MIM and the fast corner the reverse, so the trimmed stages hardly move with the corner. About 1.4 ns of the line does not scale with the current at ss_cold, so the DAC's fixed part went from 100 units to 70 to widen the span. The gate_gen bench (schematic) puts pixel 7's arming edge at 5.50 to 6.69 ns at code 0 and at 3.75 to 4.65 ns at code 63 over the five corners.

**Delay collapsed with the switch on top.** With the input switch between the ramp and the starver, the ramp shared its charge with the long starver's channel at every input edge and the stages ran about five times too fast. The starver now sits on the ramp with the switch under it. Its channel charge still lifts the ramp by about 0.13 V at the input edge, which the stage sizes include.

**DAC steps at ss_cold.** After the bias change, vbn sits near 0.5 V at ss_cold, which leaves the NMOS trim switches under 0.6 V of gate drive. The 2u switch of the top bit starved, and the dac bench measured a 47 to 48 step of 2.5 LSB there. The switches are now four times wider, and the worst step is 0.13 LSB at ss_cold and 0.38 LSB over eight mismatch samples at tt.

**Arming pulse tied to the code.** The pulse end now comes from a stage starved straight from the iref pin, so its width no longer follows the code. arm_hb stays low for 0.65 ns (sf_cold, code 0) to 1.39 ns (fs_hot, code 63) on the gate_gen bench (schematic).

**Operating point at -40 C.** With the iref switch in series with the pin, 1.08 V less the pin voltage could not pass 10 uA at ss_cold. The switch now sits under the diode and under every copy of it, and a small diode from the pin to vdd bounds the pin once the path is open. With an ideal 10 uA source and 10 MOhm on the pin, the operating point still failed at ss_cold, including with a nodeset, because nodes between off devices have no junction conductance in the OSDI models at -40 C. The gate_gen and dac benches now set rshunt=1e12 in place of the nodeset and itl1. With the column's PMOS mirror source on the pin, a deck of the gate generator alone finds its operating point at every corner (codes 0 and 32) through gmin stepping with no option. The ideal-source bench still failed once at ss_cold (code 16) with rshunt, so that case stays open.

**Sampler decision lags the clock (still open).** Feeding the pair through one and two inverters (so both inputs are delayed) moved the decision to 76 ps before the edge at tt and 157 ps at ss_cold, and the data against its own signal through three inverters gave 66 ps and 146 ps after it. The crossing follows the slow edge of the replica output over 27 fF more than the inverter delays, so neither tracks the StrongARM's own lag. The cell is unchanged (69 ps at tt, 153 ps at ss_cold, sampler bench, schematic).

**End-of-window order (open).** gate falls, then off_h rises 0.7 to 1.1 ns later and vq 0.3 ns after that, because both hv edges come from the same tap as gate and pass through the shifters and drivers. The order holds at every corner, but the gap is not the 0.5 ns of the timing table.

**Search stalled in its last trial.** With cal moved to 550 ns, the first-cut sampler held the last trial at fs_hot (code 31) from 1.83 us to the end of the trim run, and at tt the run stopped with "timestep too small" in the last trial (trim bench, schematic). The search converges onto the point where the replica edge meets ref, so its last trials hand the sampler an edge within a few ps of its clock. The replica's 0.3u inverter took about 300 ps to swing the 27 fF return wire, and while d fell and its local complement rose, both input devices of the StrongARM were nearly off. The side whose input turned off lost its path to the tail, and both outputs hovered near mid-rail. The sampler bench measured 867 ps from the clock edge to a settled q with the edge 1 ps from balance (tt), with a regeneration time constant of about 170 ps. The replica now drives the return wire through a two-inverter buffer, the sampler has a bridge device between the drains of its input pair (so each side keeps a path to the tail) and a clock buffer that matches the replica's buffer. Every trial now takes 870 to 1030 time points at every corner, sample and phase (with the 0.5 ns largest step), and the fs_hot run takes about 200 s of CPU.

**Sampler still slow near balance at ss_cold.** The resolution time with the edge 1 ps from balance is 536 ps at tt, 352 ps at ff_hot and 1202 ps at ss_cold, counted from ref at the sampler's pin (sampler bench, schematic). At 1.08 V and -40 C the latch's metastable point sits at about 0.55 V, where both devices are in weak inversion, and the time constant stays near 140 ps whatever the sizes (tail, input pair and latch were each scaled by up to three). An edge would have to land within about 1e-4 ps of balance for the decision to take 2.5 ns.

**Sampler decision offset.** Taken at the replica's sense output (the buffer's input), the decision now lands 1.7 ps after ref at tt, 31.5 ps at ss_cold, -8.6 ps at ff_hot, 22.8 ps at sf_cold and -13.8 ps at fs_hot (sampler bench, 51 fF return wire, schematic). The clock buffer and the replica's buffer are the same two inverters, so most of their delays cancel at every corner.

**vcas sagged in operation.** In the trim bench at sf_cold, vcas sat at 1.63 V during the windows against 1.94 V at the operating point, and the replica's output fell 330 ps after its cathode instead of the 150 ps that the gate_gen bench measured. Every window kicks vcas down through the eight cascode gates, and the 0.2 uA mirror needed about 150 ns to pull it back, while the diode clamps any kick upward at once. The generator now runs on 2 uA with a diode four times wider.

**Arming pulse lost at ss and 105 C.** At the slow corner with 1.08 V and 3.0 V but 105 C, sarm was about 0.4 ns wide (0.84 ns at ss_cold), armo_b fell only to about 1.3 V and arm_hb dipped by 50 mV, so the cathodes armed through Rq alone, the search ended at code 63 with pixel 7 armed 8.5 ns after trig, and one early photon was lost. The timed pulse end gets shorter hot while the shifter gets slower. The pulse now ends only after the arm driver has been seen on (armm high, sensed through an hv NMOS into a latched lv node), and at the timed end, whichever comes later. arm_hb now stays low for 1.13 to 1.15 ns at tt and 1.63 ns at ss and 105 C, and reaches -13 mV there (gate_gen bench, codes 0 to 63, schematic).

**Early photons lost behind a long arm pulse.** With the longer pulse, all three early photons were lost at tt and at ss and 105 C (trim bench). A photon during the pulse collapses its cathode to about 0.3 V against the arming device, but once arm_hb rises the arming device recharges the cathode within a few hundred ps, and the gate tap rose after that, so det never saw gate and the low cathode together. gate now opens when the pulse end is sent (sarm falls after the driver has been seen on) and vq is up, and closes at the end tap. The gate tap's stage remains as the first stage of the window end.

**Trim range short at ss and 105 C.** With the robust pulse, code 63 armed pixel 7 at 5.12 ns at ss and 105 C (gate_gen bench, schematic), because the part of the arming delay that does not scale with the current runs from about 1.8 ns at ff_hot to 3.0 ns there. The DAC's fixed part went from 70 units to 45, the arming and clamp-release MIMs were scaled to 0.75 of their area and the window end's MIM with them, and the two starved stages without a MIM got 15 units in place of 12. A first try that raised the unit current instead (a 23-unit reference diode) broke the DAC at ss_cold (a 47 to 48 step of 3.2 LSB, dac bench), because vbn rose and the DAC sources ran out of headroom; the starving diode now has 12 units and the stage devices were scaled with it. Pixel 7 now arms at 5.39 ns (ff_hot) to 6.99 ns (ss at 105 C) at code 0 and at 3.34 ns (ff_hot) to 4.81 ns (ss at 105 C) at code 63 (gate_gen bench, schematic), and the searches land on codes 6 (ff_hot) to 54 (ss at 105 C).

**Trim range at its end at ff, 1.32 V, 3.6 V, -40 C.** The crossing run (gate_gen bench, schematic) armed pixel 7 only 4.93 ns after trig at code 0, so the search there ended on its rail, and code 63 armed it at 4.81 ns at ss, 1.08 V, 3.0 V and 105 C, only 40 ps inside the band. A lower fixed part alone would have lengthened code 63 as well. Part of the arming ramp does not scale with its MIM either. When the switch under the 6-unit starver closes, the starver's channel draws part of its charge from the ramp, which jumps 0.2 V (code 0) to 0.35 V (code 63) above vdd, and the 0.4 V drop of its source pulls vbn down by 35 to 50 mV for a few ns. Both are a fixed charge, so they cost Q/I whatever the MIM, and they grow with the code. The DAC's fixed part went from 45 to 27 units (a span of 3.3 in current), and the arming and clamp-release MIMs from 6.6 and 5.0 fF to 3.6 and 2.7 fF. Pixel 7 now arms at 5.55 ns at code 0 at ff, 1.32 V, 3.6 V, -40 C and at 4.54 ns at code 63 at ss, 1.08 V, 3.0 V, 105 C (gate_gen bench, schematic, 2026-12-21). Keeping the precharge device on for two more inverter delays, so that it would absorb the starver's charge, gained only 0.2 ns at both ends and was dropped.

**Window width followed the code.** After the search the window lasted 10.6 ns (ss_cold) to 13.8 ns (ff_hot), because the window-end stage was starved from the DAC, and with the wider span it reached 20 ns at code 0 at ff, 1.32 V, 3.6 V, -40 C. That stage now runs on one bias unit from the iref pin with a 9.8 fF MIM, so its delay no longer follows the trim. After the search the window is 10.2 ns (sf_cold) to 11.9 ns (fs_hot) wide (trim bench, schematic).

**LSB of about 85 ps at the fast corners (open).** A stage's delay goes as 1/I and the DAC is linear in the code, so one LSB is the trimmed part of the delay divided by the units that carry the current. The fast corners search to codes 5 to 8, where 32 to 35 units carry it, and one LSB moves pixel 7 by 84 ps at ff, 1.32 V, 3.6 V, -40 C and 85 ps at ff_hot, against the 50 ps of the edge budget, which puts the budget's sum at 175 ps against the 150 ps of the specification. The slow corners land at codes 35 to 47 with steps of 21 to 31 ps, and tt, sf_cold and fs_hot have 52 to 58 ps (gate_gen bench at the searched code and the next, schematic). The search keeps the last code whose edge the sampler saw after ref, so the gate lands up to one LSB after the loop's threshold. To pull that threshold earlier the replica's junction stand-in went from 20 to 24 fF and the sampler's clock load from 13.5 to 6 fF. The searches now end at 4.91 ns (ss_cold) to 5.14 ns (ff_hot) over the five corners (trim bench, schematic), so ff_hot keeps only 11 ps to its limit. Its threshold lies between codes 9 and 8 (5.014 and 5.099 ns on the gate_gen bench), and the trim bench measures code 8 about 40 ps later than the gate_gen bench does. A 6-bit linear DAC cannot span 3.3 and keep a 50 ps LSB where the current is lowest. By our estimate a trim that switches the ramp's MIM instead of its current would give even steps of about 40 ps over the same span.

**Sampler offset at ss, 1.08 V, -40 C with bcs.** The decision point lay 39 ps from the replica's edge there (make crossings), past its 35 ps budget, while ff, 1.32 V, 105 C with wcs sat at -18 ps. The 6 fF clock load moves every corner earlier, and the sampler bench now measures -30.0 ps (ff_hot_wcs) to 12.2 ps (ss_cold_bcs) over the five corners and the crossings (schematic).

**Trim runs stopped with a 1 ns step.** With the trim deck's largest step at 1 ns, the runs at ff, 1.32 V, 3.6 V, -40 C (1.00 and 1.75 us, node iref or cause unrecorded), at tt with trig 7.5 ns off the clock (1.52 us, node xiref.bias) and five of eight mismatch samples at tt (0.81 to 1.82 us) stopped with 'timestep too small'. The gate generator of before stopped the same way at ff, 1.32 V, 3.6 V, -40 C and at sf_cold, so the stops did not come from the new sizes. The same runs at one code also moved pixel 7 by up to 86 ps (ff_hot, code 8: 5.140, 5.054 and 5.053 ns, against 5.099 ns on the gate_gen bench). With the 0.5 ns step all of these ran through, and the trim bench searched code 5 at ff, 1.32 V, 3.6 V, -40 C and armed pixel 7 5.047 ns after trig.

## Column and benches

**Column runs stopped under mismatch.** The clean-clone run of 2026-12-21 lost 4 of the 40 mismatch runs of the column bench. Two stopped with 'timestep too small' 3 ns after the measured window's trigger (tt sample 1 at node iref, ss_cold sample 3), the same stop that the trim and wake decks had shown with a 2 ns largest step. The other two (ss_cold and sf_cold, sample 7) found no operating point, since with rst_n high at time zero the column's latches are free to sit anywhere. The column deck now steps at most 0.5 ns and holds rst_n low through the operating point, then raises it at 1 ns and lowers it again at 2 ns, so the co-simulated flops on ref still see a reset edge. All 18 ss_cold and sf_cold runs, samples included, then read both patterns without error. The smaller step costs time: a column run at tt now takes about 5,300 time points, about two minutes on one core, over the 90 s budget (open).

**Icarus shim reported time reversals.** With a 1 ns largest step the column bench printed "time reversal in Icarus Shim VPI" a few times a run, and every such line voids a run. ngspice can step back by up to one time point after the co-simulated logic has moved on, and the shim reports any step back longer than its tick, which was the 1 ps precision of the RTL. The co-simulation build now compiles copies of the RTL and the kit's cell models at a 1 ns precision (build/logic/cosim), so the shim's tick is 1 ns and the benign step-backs stay quiet. The RTL's own testbenches keep 1 ps.

**Column run took 6 minutes at tt.** The deck stepped at most 0.1 ns, and every edge of the analog clock cost the whole column about fifteen time points, so an idle stretch of 50 ns took 650 points at about 30 ms each. The largest step is now 2 ns, KLU solves the matrix, and the co-simulated logic takes clk as a digital event stream (benches with the logic as library cells still drive clk through 200 Ohm with 100 ps edges). The column bench now takes about 2.5 minutes at tt, against the 90 s budget (open).

**Search never started in co-simulation.** The trim bench kept code 32 with busy high. rst_n was low from time zero, so the flops clocked by ref never saw a reset edge and the acknowledge stayed unknown, which held en at X in Icarus. The benches now start rst_n high and pull it low at 2 ns.

**Timestep too small with the clock on the bench's grid.** The trim bench stopped at phase 0 at tt and ss_cold ("timestep too small, cause unrecorded"), while the same bench at a 2.5 ns phase ran. The clock's events fell on the corners of the trig and ref sources. The clock now rises 1.3 ns after the bench's 10 ns grid, plus the phase under test, and rshunt=1e12 is set for every run.

**Power-down current over its limit (open).** The pd_current bench (ff_hot, schematic) measured 3.50 uA against 2 uA. The column itself draws 0.34 uA from vdd and 6 nA from vddh, within its share of the budget. The control logic, 39 flip-flops and 200 gates of the kit's cells, leaks 3.16 uA at 105 C in the fast corner against the 0.5 uA the budget gave it. The code must be held through power-down, so the logic can't simply lose its supply. Fewer cells in the always-on part and a switched supply for the rest are the candidates.

**Power bench too slow.** The active power bench holds the column and the logic as library cells (about 2,400 transistors) for 1.6 us with a free-running analog clock, about 140 ms a time point, and it had not finished after 30 minutes. Its time limit is now 90 minutes, so it runs in CI in parallel with the rest.

**Mismatch samples of the trim bench stop (open).** Under mismatch at tt, ngspice stopped with "timestep too small" during the search in one or two of the eight samples, at the bias block's mirror node (xiref.bias) or at the ref port, while the other samples measured 4.971 to 4.993 ns. A 1 pF decoupling capacitor on the mirror node moved the failure from one sample to another, and a junction gmin of 10 pS in the trim deck carried sample 2 through but not sample 7 (node ref, 953 ns, just before a ref edge). The cause is not found yet, so the gate_delay_mismatch row stays open.

**Trim bench slow at fs_hot (open).** The trim run at fs_hot took more than 20 minutes of one core, against 3 to 4 minutes at the other corners, and was cut by the bench's time limit. A run of the same deck stopped at 1.85 us went through in a few minutes, so the slow stepping comes later in the search. The limit is now 45 minutes; the cause is not found yet. Two of the eight mismatch samples at tt step just as slowly.

**Wake run stops at sf_cold (open).** The wake bench at sf_cold stopped at 3.81 us with "timestep too small, cause unrecorded", after the decoupling capacitor went onto the bias block's mirror node; before that change the same corner ran through (497 ns) while tt and ss_cold stopped. These stops move from corner to corner with small changes of the bench, which points at the stepping around the co-simulated logic's events rather than at one node of the circuit.

**Trim and wake decks ran twice.** In batch mode ngspice runs a .tran line again after a control block that has already run it. The second run could not start the co-simulated logic ("This VVP simulation has already run"), doubled the CPU time, and its .meas lines then failed ("insertnumber: fails"). Both decks now start the transient and take their measures from the control block alone.

**Early photons on the drawn strip.** Once the strip's extracted netlist stood in for its schematic, the trim bench's probes of the memories of pixels 0 and 2 failed, because the extracted netlist has no hierarchical mem node. The early photons now go to pixels 4, 5 and 6, and pixel 7 stays dark and must read empty.

**Window latch set at the operating point.** With rst_n high from time zero, the gate_gen bench found the window latch set at ss and 105 C, so the line ran from t = 0 and code 32 armed 2.7 ns after trig. The bench now holds reset through the operating point and releases it before the first trigger.

**Timestep too small a few ns after a trigger.** With a 2 ns largest step, trim runs stopped with "timestep too small" at sf_cold (1.30 us), ff_hot (1.50 us, node vref) and ss at 105 C (1.55 us, node xiref.bias), each 2 to 3 ns after a trigger edge, and a rerun of the same deck stopped at the same time. Without xtrtol=7 the sf_cold and ff_hot decks got further but still stopped (2.05 us and 3.01 us), at about twice the CPU time. With the largest step at 0.5 ns both ran through in about 210 s, and so did every corner, sample and phase of the trim bench. The cause is not proven; the stops come where a long step has to be cut back onto a source corner or an event of the co-simulated logic. The trim deck now steps at most 0.5 ns. The wake deck at ss_cold still stopped at 0.5 ns (4.10 us, node xiref.bias) and ran through at 0.25 ns, which it now uses. This also settles the earlier notes on the stopping mismatch samples, the slow fs_hot run and the wake run at sf_cold.

**Logic outputs late by up to 0.7 ns, and a stop at ff_hot (sample 6).** The one mismatch run that still stopped (column bench, ff_hot sample 6, 'timestep too small' at 827.5 ns with a timestep of 6e-22 s and 1313 iterations on the last point) stopped as the sense amplifier's hit crossed into the co-simulated logic. The co-simulated RTL runs at a 1 ns precision, so Icarus takes an input only once ngspice is a whole nanosecond past it, and hands its outputs back at the time ngspice had reached by then. sae therefore rose 6.67 to 7.12 ns into the clock period with a 0.5 ns largest step and 6.43 to 6.72 ns with 2 ns, against a steady 6.43 ns with a 1 ps precision (column bench, tt, schematic). d_cosim then cuts the analog step to a third of its output delay after each output, which was 3.3 ps. With a 1 ps precision that run went through, but Icarus's shim printed 'time reversal' two or three times a run, which voids a run. We kept the 1 ns precision and gave the RTL a 100 ps output delay. The ff_hot sample 6 run then read both patterns with 292 mV of margin, and so did the stopped runs of before (tt sample 1, ss_cold samples 3 and 7), but the next clean-clone run stopped the same way at fs_hot sample 2, 665.8 ns into the run as the window closed. d_cosim cuts a step back to an output whose time lies more than its delay before the step's end, and these cuts, 33 ps after an output, are where the runs stopped. With a 1 ns output delay, no less than any co-simulated deck's largest step, no cut is ever needed, and fs_hot sample 2 read both patterns with 415 mV of margin, but the trim bench at ff_hot then opened a window with no trigger, 4.8 ns after en rose at the end of the frame reset (2298 ns), and measured a gate delay of -2.2 ns (schematic). That window is not explained yet (open), so the RTL keeps the 100 ps delay, and the fs_hot sample 2 run stays listed in signoff/pending. No step may be longer than the 1 ns precision, because the shim reports a step back longer than that. The output lag stays (sae 6.4 to 7.1 ns into the period at tt); it moved the bitline margin by under 1 mV at tt.

**Column run over its CPU budget.** A column run at tt took 5,300 time points and about 18,500 Newton iterations, two minutes on one core. Nearly all of it goes into the kit's MOS models (15.4 s of a 17.9 s stretch went to matrix loads), about 6 ms an iteration for the 580 transistors. A 2 ns largest step saved only 15% of the iterations, the trapezoidal method saved another 16% but turned one decision of the trim search at sf_cold (code 28 in place of 16, gate_delay 4.66 ns), and looser abstol and vntol saved 3%. The iterations are spent on events: each trig and ref pair cost about 250 iterations, each photon about 130 even on a SPAD without excess bias, and each row read about 85 time points. trig and ref now come in a burst from the frame reset to one trigger inside the read, there is one photon in a frame reset and one in a read a pattern, on empty pixels, and the run ends 14 ns after the last dvalid. A column run takes about 13,500 iterations, 80 s at tt with the machine loaded (column bench, schematic with the extracted strip, 2026-12-21). The trim and wake decks take their triggers in the same bursts, through the search and from the frame on, and their frames come 120 ns after the search ends (busy fell at 2.08 us in every corner, sample and phase tried) in place of 820 ns. 11 trim runs and 4 wake runs with a 1 ns largest step went through without a stop, landing within three codes of before, at gate delays of 4.93 to 5.12 ns.

**Window edges off by up to 0.12 ns with a 1 ns step.** With a 1 ns largest step, the wake bench at sf_cold put one window after the wake-up 0.12 ns earlier than its neighbours (4.81 ns against 4.93), so the wake-up time jumped from 647 to 847 ns. The same windows, at one code, measured 4.966, 4.904, 4.905, 4.913 and 4.905 ns with a 0.25 ns step, within 40 ps of those with 0.5 ns, and within 17 ps with 1 ns and chgtol=1e-15. The ramps' inverters sit on nodes of a few fF, so the default charge tolerance leaves the truncation error of a stage near 1% of its current, and the largest step decides the error. A tighter chgtol for every bench made a column run 58% longer, so the trim and wake decks step at most 0.5 ns, which is the accuracy of the gate_delay and wake_up figures (about 40 ps), and the column deck, whose bits and margins moved by under 1 mV at 1 ns, steps at most 0.5 ns as well, because 3 of 21 corner and mismatch runs of its 1 ns version stopped with 'timestep too small' (ff_hot at 1.198 us, ss_cold sample 8 and sf_cold sample 3 at 1.003 us, 3 ns after a trigger), and all three ran through at 0.5 ns. At 0.5 ns a column run takes about 15,000 Newton iterations, 101 s alone on one core at tt with the new pixel and gate generator, so the column's CPU stays over its 90 s budget (open). With the machine loaded, a trim run now takes about 160 s and a wake run about 245 s, against about 350 and 560 s before.

**Power-down run stopped after the wake at ff_hot.** With the gate generator whose window end is starved from the iref pin, the pd_current bench (ff_hot, schematic) stopped with 'timestep too small' at 519 ns, 9 ns after pd fell, at node vref, which the deck drove through 1 kOhm with no capacitance. A largest step of 0.25 ns carried it through, at twice the time. vref now carries the 20 fF wire that the column bench gives it, and the run goes through with the 0.5 ns step.

**Power bench the last job of CI.** The clean-clone run of 2026-12-21 took 31.5 minutes, and for its last 200 s only the power bench ran: its logic deck (both logic netlists, about 1 s of a loaded core a nanosecond) took 600 s after the column deck's 205 s. The logic deck used to start at 500 ns, in the state the wake-up leaves, and spent 140 ns on the frame before the measured microsecond. It now starts at 640 ns in exposure (.ic on the job and request flops), which the column deck's logic has reached by then, and takes about 400 s; the logic's share moved from 35.64 to 35.61 uW (power bench, tt, schematic). make test also runs the strip's configuration beside the column's. The next clean-clone run took 29 minutes (28 m 58 s, commit 83c42ae), with the power bench at 579 s.

**CI over 30 minutes with the model and the flow (open).** With the model benches, the logic flow and the DAC fault added, the clean-clone run took 32 m 44 s on 8 cores at 4de337a (241 core-minutes) and 30 m 54 s at c7ec015 (234 core-minutes), against 27 m 41 s before them (204 core-minutes, cf6621b). The ten model runs (at most 45 s each) and the flow (253 s) fill cores that stood idle beside the power bench, but signoff starts the power bench only once every column, trim, wake, gate-line, dead-time, power-down and retention run has started, about 20 minutes in, and it then takes about 10 minutes, so the end follows from the work ahead of it. The DAC fault first reran model_agreement at all five corners two at a time, 134 s after the sign-off's last run; it is now judged on model_agreement_tt, and all three faults take 28 s. The power-switch rows now go ahead of the retention margin's runs, which took another minute off the end. A looser reltol (2e-3) in the power bench's logic deck saved only 10% of its time and moved the logic's charges by 6%, so it was not kept. The next lever is the wake-up hold-off: every co-simulated deck spends its first 480 ns in it, a quarter of a column run's time points, and a shorter count would need the wake bench to show the bias settled sooner at every corner.

## Strip layout

**Extracted pixel never set its latch.** In the first drawn strip the dead_time bench (tt, extracted) pulled sn only to 0.21 V and det never rose, so the pixel re-armed only in the next window (48.9 ns). Every inner net of the pixel carried 15 to 20 fF of wiring, against a few fF of gates, because each net had a track of its own in every channel and a test 0.05 um too strict threw away every riser place between the column lines, so all risers went to the right half of the tile. The risers now go to the free place nearest the middle of their terminals, nets of one channel share a track where their spans leave room, and the pixel shrank from 57 to 37 um.

**Hold-off missed the window on the extracted strip.** With 7.8 fF of wiring on d1b the hold-off node fell too slowly, and at ss_cold the recharge came after off_h had clamped the cathode (48.9 ns). Stripping the wiring from one net at a time in the extracted netlist showed d1b alone decided it (7.0 ns without its wiring). The hold-off device, the recharge inverter and the level shifter's pull-down are now drawn around one channel, two of them upside down, so d1b is a single track with no riser (2.2 fF), and the storage capacitor no longer sits over the timing nodes. Extracted, the dead time is 6.3 to 8.6 ns over the five corners.

**Little margin at ss_cold (open).** At ss_cold the extracted cathode crosses 90% of vddh about 0.3 ns before off_h returns at the end of the window. A recharge later than that would re-arm the pixel only in the next window, and the figure would jump to about 49 ns. Most of the time goes into the hold-off: d1b is kicked about 0.7 V above vdd by the channel charge of the 14 um hold-off device when dhx falls, takes 4.5 ns to reach mid-supply, and its slow edge then takes 1.75 ns through the 0.3 um recharge inverter and another 1 ns through the level shifter at 1.08 V. A wider recharge inverter or a shorter hold-off device would buy the margin back, and both are changes to the pixel's netlist.

**Cathode swing pumped the stored hit.** On the extracted strip the retention bench (ff_hot) read a stored hit that had risen 0.59 V in 10 us, leaving 29 mV of bitline margin. The floating node between the two memory-side devices (stk) ran 0.4 fF from the quench resistor's cathode contact, and every arming edge pumped charge through it into mem. The resistor's contacts now sit at the far end of its row, and the hit rises 76 mV (357 mV of margin).

**Bitline capacitance.** With the bitline on Metal4 between two other column lines it carried 39 fF of wiring in the strip. It now runs alone at the tile's edge, 0.2 um wide, 2 um from any riser: about 21 fF, most of it to the substrate along 177 um. Note that the drawn pixel is 36.6 um tall, so the wire estimates for pixels 4 to 7 in the column netlist, made for 20 um a pixel, are low.

## Power domains

**Isolation conducted while vdd_sw sank.** After an entry from operation the pd_current bench (ff_hot, schematic, 2026-12-21) measured 2.11 uA, against 1.37 uA after power-up straight into power-down, and the always-on part drew 1.70 uA instead of 0.96 uA. Synthesis had mapped rst_b, pre_b and busy, which rest high, to nand2b cells, whose inverted input is an inverter driven straight from vdd_sw, and it had inverted the code's top bit from vdd_sw ahead of its mux. With vdd_sw still near 1.1 V against 1.32 V those four inverters conducted. The switched part now sends the three lines active high, so each is isolated by a NAND whose other input is awake, and the inverter of the top bit sits after the mux, placed by hand. The same bench then measured 1.25 uA, of which 0.84 uA is the always-on part.

**Timestep too small while vdd_sw ramps.** The power switch bench at ss_cold (schematic) stopped with 'timestep too small' 24 ns after the header closed, while it charged vdd_sw from 0 V. It stopped the same way with an ideal capacitor in place of the MIM decoupling, and ran through with reltol=1e-4. That broke the single option set of the configuration, so both decks now hold the largest step instead (0.2 ns in the power switch bench, 0.5 ns in the power-down bench), which carries them through with the common options in about half the time: power_down measured 1.254 uA at ff_hot either way (pd_current bench, 2026-12-21). A deck with the switched part behind the header and vdd_sw charged from the start stopped the same way at tt.

**Transient run twice.** A deck with a .control block that calls run, and a .tran line as well, runs the transient twice under ngspice -b, once for the control block and once for the batch run, and prints every measure twice. The power bench's decks end their control blocks with quit. Decks of the same shape elsewhere in the project take twice the time they need.

**Logic deck over its time.** Both logic netlists together cost about 0.6 s of one core for each nanosecond at tt (about 30 time points a clock edge at reltol=1e-3, about 100 ms a time point), so 1.65 us of them took more than ten minutes, with the switched part behind its header even more. The power bench's logic deck therefore starts in the state the wake-up leaves, set by .ic on the named flops, and leaves out 600 ns of steady exposure, which it counts as six repeats of the 100 ns before it. The header is left out of that deck: its drop is under 3% and its shifter does not switch.

**Wake-up state not set by name.** The first such logic deck read no dvalid pulse, because synthesis had stored the flops that reset to 1 (the wake-up job and the request gate) inverted under other names, and had recoded the job machine, so clearing every flop put the switched part back into its hold-off. Every flop of the switched part now resets to 0 (the wake-up job is 000), synthesis keeps the job encoding, and the bench fails if a flop it sets is missing from the netlist.

**Logic's share of active power over its budget.** The first run of the power bench (tt, schematic, 2026-12-21) measured 209.0 uW against 200 uW: 163.1 uW for the column and 45.9 uW for the logic, where the budget gave the logic 20 uW. Every flop on the free-running clock costs about 1 uW at 100 MHz, and a read or a frame clocked the search registers for nothing. The job machine and the win synchroniser now run on the gated clock (a waiting request opens the gate), and the search registers on a clock gated once more that runs only in a search. The same bench then measured 35.6 uW for the logic, 4.8 uW of it the always-on part's three clock gates, and 198.7 uW in all. That leaves 1.3 uW of margin (open). Through steady exposure the switched part still draws about 16 uW, mostly in the seven request flags and the clock gate on the free-running clock, which are the next place to look.

## Model

**Dark correction at 105 C rests on the armed time (open).** At ff_hot and fs_hot the SPAD's dark counts, 108 kcps once scaled to 105 C, put 0.023 to 0.026 counts a frame into the armed windows. That is 2.3 to 2.6 times the lowest applied rate, so every 1% of error in the dark mean moves the estimate at 0.01 detections a frame by 2.3 to 2.6%. The model takes the armed time from the gate generator at code 32, while the search lands elsewhere. At ff_hot the armed time is 10.52 ns at code 32 and 10.93 ns at code 8, the code that the search finds there (the model_rate gate deck, schematic, 2026-12-21), and a correction made with the code-32 figure would read the rate about 9% high. The model's own figure is not affected, because its Monte Carlo and its correction use the same armed time. On the chip the dark mean must come from a dark frame or from the armed time at the searched code. A dark frame of 10^6 column frames adds about 0.55% of statistical error at 0.01 detections a frame and 105 C.

**Monte Carlo over its time.** The first Monte Carlo sorted all events of every pixel-frame by time and took 16 s for the eight rates on one core, next to about 30 s for the two decks. The events now come in pixel-frame order, each with a random window, so a stable sort only mends short runs, and only the second and later events of a window go through the dead-time loop. The eight rates take about 10 s.

**Hit rise read high at a coarse step.** At ff_hot the strip deck with a 1 ns largest step measured a stored hit rising by 26.3 mV/us, against 25.1 mV/us with 0.05 ns, while the dead time moved by 0.9% and the empty node's fall by 0.3% (model_rate strip deck, extracted strip, 2026-12-21). The coarse step overstates the charge that the gate device adds at each window. We kept 1 ns (15 s against 65 s a deck), because the error only overstates the droop and moves the hit's margin at the read by less than 1 mV. The straight line through the first ten cycles also overstates longer holds: it would put the hit 263 mV up after 10 us at ff_hot, where the retention bench measures 74 mV, so the droop model is meant for frames of about a microsecond.

**Arming tap is not C x V_switch / I.** The first gate model took the arming tap as t0 + C V_switch / I, with t0 and C V_switch from the tap at codes 8 and 56. Against the transistor delay at codes 0, 32 and 63 it missed by 3.3% at fs_hot and 3.0% at ff_hot (2.2 to 2.6% at the other corners), and t0 came out at 1.2 to 1.8 ns, more than any part of the stage could account for (the tap on the gate generator alone at codes 0, 8, 32, 56 and 63, schematic, 2026-12-21). When q closes the switches under the arming and clamp-release starvers, their sources fall by about 0.35 V and pull vbn down by 34 mV at code 0 and 56 mV at code 63 (tt), and vbn wins back only about a third of that before the tap fires. The starvers' channel charge also lifts the ramp from 1.2 V to 1.43 V at code 0 and 1.65 V at code 63. Both cost more as the current grows, so the tap slows by less than 1/I when the current falls. The model now takes t_stage proportional to I^-alpha, with alpha from the same two runs, 0.55 (sf_cold) to 0.64 (ff_hot), and misses by at most 0.72% (sf_cold), 0.43% at tt (model_gate bench, schematic, 2026-12-21).

**Operating points took a third of the column decks.** Stepping the code by alter between the three transistor runs cost about 500 Newton iterations of operating point a code, against about 900 for each transient, because ngspice starts every operating point afresh with gmin stepping, and the calibration deck solved its operating point twice, once for an op command and again for the transient. The comparison deck now seeds its operating points with the column's own at code 56, read from the calibration deck's initial transient solution as .nodeset lines, which brings each down to about 25 iterations. The DAC currents come from operating points of the generator alone, about 200 iterations each. A model_gate run then took 39 to 45 s a corner, one corner after another (2026-12-21), about half of what the gate_gen bench takes on the same machine at the same time.
