Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases through it
(headroom, range, start-up and mode changes at the worst corner, the logic's sequences and the budgets)
and reported only faults they could show. Every fault below changed the plan and none eased a limit.
The last column names the bench or test that covers the case. Figures from those benches are in the
README, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The cascode gated at vdd. At ss_cold the avalanche leaves the cathode near 0.1 V and the cascode,
       needing 0.91 V of gate drive for 10 uA, moves too little charge to take sn below the inverter's
       trip, so the hit is lost. At ff_hot det fell again 0.5 ns after the avalanche, too short to
       discharge the storage node.
     - serious
     - The cascode gate sits on vcas, a DC line one hv threshold above vdd from a replica diode fed by a
       mirror of iref. det is a latch, set by the avalanche and cleared by the recharge pulse.
     - dead_time bench (sn_min_v, det_width_ns) at every corner, column bench at every corner
   * - 2
     - A photon 1 ns before the window ends gives a recharge pulse after the clamp has closed, so the
       recharge PMOS drives hundreds of uA into the clamp and re-arms the SPAD outside the window.
     - moderate
     - gate falling clears det and cancels a pending recharge pulse.
     - dead_time bench, second window (vddh_charge_fc, cath_peak_v)
   * - 3
     - Active power. A free-running 100 MHz clock on 40 kit flip-flops and the vddh lines switching at
       20 MHz came to about 300 uW against 200 uW.
     - serious
     - A kit clock gate in the logic. One column hv arming line drives one arming PMOS a pixel, so
       in-pixel level shifters switch only on detections.
     - power bench with clk free-running at the port and the logic as library cells
   * - 4
     - The trim loop sampled the 1.2 V gate node, while a pixel counts only once its cathode is armed
       through a level shifter whose delay moves by hundreds of ps between sf_cold and ff_hot.
     - serious
     - The window starts at arming. A replica front end beyond pixel 7 feeds the sampler, so shifter,
       drivers, wires and the arming device are inside the loop. gate is launched from the level-shifted
       arm line.
     - trim bench measures pixel 7's cathode and prints the lead of arming over gate at every pixel
   * - 5
     - A trial of one trigger period reads a stale decision because trig is asynchronous to clk. At
       ff_hot the search ended at code 32, about 1 ns early. A missing ref gave a silent wrong code.
     - serious
     - Each trial arms a capture after the DAC settles, the first ref decision is registered with a
       toggle and used only after the synchronised toggle, and no toggle within four trigger periods
       raises cal_err.
     - trim bench at four trig-to-clk phases (row gate_delay_phases), logic bench cases with a missing
       and a late ref
   * - 6
     - Pixels stored hits during the read and the frame reset, so row 7 saw 2.8 more gates than row 0
       and a photon in a select cycle could pull the bitline through vref before sae.
     - serious
     - expose admits triggers. A read lowers it after the window in flight, and a frame reset runs with
       it low.
     - column bench keeps triggers running through the read and the reset, with photons in select
       cycles and frame resets
   * - 7
     - Power-up into power-down with no trigger left the window latches random. With vq high and the
       clamp on, eight pixels drew 310 uA at ff_hot.
     - moderate
     - pd and rst_n force the disarmed, closed state asynchronously, and triggers are ignored after wake
       until the bias has settled.
     - pd_current bench starts from power-up with the latches set to the bad state and pd high
   * - 8
     - Power-down left the 10 uA iref branch running, five times the 2 uA limit on its own.
     - serious
     - A switch opens iref's path in power-down, and wake-up includes recharging the mirror gates.
     - pd_current bench with iref sourced from vdd through a real source, wake bench
   * - 9
     - The trim DAC's 31 to 32 step sums the mismatch of all 63 units. With 1 um2 units the step error
       had a sigma of 0.68 LSB, so about 3% of samples at tt ended more than 150 ps off.
     - moderate
     - Units sized for 0.5 LSB at 3 sigma (an NMOS unit of at least 2.6 um2), a step-error term in the
       budget, and the gate_delay_mismatch row.
     - trim bench under mismatch, dac bench (worst step over the major carries)
   * - 10
     - Read margin against retention. A hit risen by 200 mV left 229 mV at tt, and the old 0.5 V
       tolerance left 6 mV at ss_cold.
     - moderate
     - vref at 0.7 vdd, margin at least 200 mV on both sides, hit rise at most 100 mV at ff_hot.
     - column bench prints the worst bitline margin, retention bench prints both memory levels

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three more cases. Each was checked
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A photon between arming (5.0 ns) and gate rising (5.6 ns) raised inv before gate was high. With
       det set by an edge of inv, nothing stored it, so the window really opened at 5.6 ns while the
       gate_delay row read 5.0 ns.
     - serious
     - det is set by the level of inv while gate is high, so an avalanche still present when gate rises
       is stored.
     - trim bench fires photons 5.2, 5.45 and 5.6 ns after trig in the measured window (row
       early_photons, every corner)
   * - 12
     - The search aligns the replica's inverter output, as it arrives at the sampler, with ref. Between
       that and pixel 7's cathode at 50% of vddh lie the cascode, the inverter and a return wire of
       about 180 um, so the cathode arms early by the readout delay.
     - moderate
     - The return wire (51 fF) is in the column netlist, and the trim bench measures pixel 7's cathode
       itself, so the readout delay and the inverter's trip point show in gate_delay at every corner.
       The matched path on ref was built later (R3.2): the sampler is an arbiter fed by ref through a
       copy of the replica's readout.
     - trim bench (rows gate_delay, gate_delay_mismatch, gate_delay_phases and gate_delay_margin)
   * - 13
     - A search cut short by a time-out or by pd could leave a trial code in place of the good code
       from before it, opening every later window about 500 ps early.
     - serious
     - A search cut short restores the code from before it started.
     - logic bench cases with a missing ref and with pd during a search

Review of the power domains
---------------------------

The first cut drew 3.50 uA in power-down at ff_hot, most of it the control logic's kit cells, so the
logic was split into an always-on part on vdd and a switched part on vdd_sw behind an hv PMOS header.
The revised plan was read again against the first cut's netlists and results, and the four cases
below changed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - With reset handled as a power-down, the switched part leaves reset only once vdd_sw has settled.
       A cal pulse in that time met request flops still in reset, no search ran and the code stayed at
       32, about 0.5 ns off at ss_cold and ff_hot. A pd during exposure lost the exposure, so the wake
       bench saw no window.
     - serious
     - Power-down ends the running job and drops pending requests. busy reads high from pd until the
       wake-up hold-off ends, so a host can see that a request would be lost. The code and cal_err
       stay in the always-on part, and after wake the host starts exposure again with frame.
     - logic bench cases with cal, frame and read raised during pd and during the hold-off; wake bench
       raises frame after busy falls; trim bench at every corner
   * - R2.2
     - The wake bench on the logic's netlists would have run 4 us of the column at about 140 ms a time
       point, about an hour a corner, and the power bench already took 27 minutes.
     - serious
     - Wake and trim keep the co-simulated RTL, which models the same reset sequence. A short
       power_switch bench proves the header, its shifter, the decap and both netlists. The power bench
       takes the logic's share from both netlists alone, driven by the same port stimulus.
     - power_switch bench, power bench, CI time in the README
   * - R2.3
     - The always-on part needs at least 10 flip-flops and 25 isolation gates, about 0.67 uA at ff_hot,
       and the stock flow's port buffers would add about 0.45 uA more.
     - moderate
     - The budget is restated at 12 flip-flops and 35 gates (1.1 uA) for a total of 1.5 uA. The
       always-on part is to go through the flow without port buffers, once the logic flow is built.
     - pd_current bench prints the always-on part's share
   * - R2.4
     - A clocked header control cannot turn the header off when clk stops with pd, or after power-up
       straight into power-down, so the header stays on and the row reads about 3.9 uA.
     - moderate
     - pd high or rst_n low sets isolation and opens the header asynchronously, isolation first. Only
       the exit is clocked.
     - pd_current bench from power-up with clk held low, power_switch bench entering with clk stopped in
       the same cycle as pd

Review of the signed-off column
-------------------------------

With every locked row built, the column was run again with inputs its benches had not used: a second
mismatch draw, photons during the arming pulse and at the window's edges, en turning near a trig
edge, and the first window after a wake-up. The cases below each changed a circuit, a bench or the
documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The bench SPAD rested at exactly 12 V across its junction when unarmed, the knee of its current
       and the threshold of its latch, and ngspice cut its step to nothing there: one patterns run and
       trim runs under a second draw stopped, and a photon during the arming pulse crawled.
     - serious
     - A smooth SPAD model: a 5 mV knee, a photon that sets the latch only above 0.5 V of excess bias,
       and a hold term gated by the latch's own state. Its state has a 20 ps time constant, as an
       avalanche builds up over tens of ps; with 5 ps it regenerated in under a picosecond, and with
       the charge tolerance of R3.11 runs stopped as a photon set it.
     - spad_check rows; patterns at every corner with 8 samples
   * - R3.2
     - Under a second mismatch draw at ss_cold the searched edge fell to 4.844 ns, and ff_hot sat
       11 ps inside the limit. The first window after an idle stretch armed up to 90 ps after the
       next one, and the replica's readout was 220 ps slower than the sampler's clock path at
       ss_cold but 60 ps at fs_hot.
     - serious
     - The delay line's floating starver sources are held at their bias between windows, the stages
       after the arming edge are off vbn, and vbn is decoupled. The sampler is an arbiter fed by ref
       through a copy of the replica's readout, lighter by 16 fF so the search lands about half an
       LSB earlier. The edge figures come from decks with the charge tolerance of R3.11.
     - gate_delay_margin rows at the five corners, at ss 105 C and ff -40 C and under mismatch at
       ss_cold and ff_hot; gate_delay_resolution; make margin-mismatch with a second draw
   * - R3.3
     - en rising within 150 ps after a trig edge opened that window up to 165 ps late. trig is
       asynchronous to clk, so about one exposure in 300 started with a window out of band. A window
       with no trig edge opened once in a trim run with a 1 ns logic output delay.
     - serious
     - en is latched while trig is low and held from its edge, and the one-shot fires three inverters
       later, so an edge is admitted or refused whole. en no longer switches the middle of the set
       gate's stack, whose precharged nodes made the triggerless window in one long step.
     - trigger_admission, trigger_admission_stray and trigger_admission_missed at every corner
   * - R3.4
     - At fs, 1.08 V, 3.0 V, -40 C a hit during the arming pulse read empty on the drawn pixels, and no
       row put early hits on them.
     - moderate
     - Not reproduced with the smooth SPAD model at that point or at any corner; the stopped runs had
       left stale measures. The trim bench now reads its measured window back through dout with
       photons on drawn and schematic pixels.
     - window_edges at every corner and window_edges_fs_cold
   * - R3.5
     - A hit in the last nanosecond before gate falls leaves the memory partly discharged, so its read
       depends on the sense amplifier's offset.
     - moderate
     - The memory's gate and det devices are twice as wide (0.6u and 1.2u), so a hit empties the
       memory in about half the time and capture ends 0.7 to 1.1 ns before gate falls. The capture's
       start, end, width and blur are measured and given in the datasheet, and a photon after gate
       falls is never stored.
     - window_end bench at every corner (row window_end_after)
   * - R3.6
     - The first window after a wake-up at ff_hot was out of band while busy had already fallen.
     - serious
     - The same memory of the delay line as R3.2, fixed there for ff_hot. At ss_cold the first
       window after power-down then armed 215 ps early; with the charge tolerance of R3.11 it arms
       62 ps early, so most of that came from the simulator's time points.
     - wake_first_window at every corner
   * - R3.7
     - The strip benches loaded the bitline with 9 fF and took vcas from an ideal source, so dead time,
       retention and the rate model saw a lighter column than the real one.
     - moderate
     - The strip benches load the bitline as the column does (18 fF of wire and pixels 4 to 7's select
       junctions on their memories) and take vcas from the generator's own circuit. The column's
       bitline measures 44.6 fF, and the sense amplifier's kickback reference is resized to it.
     - dead_time, retention, model_rate; the offset table of the datasheet
   * - R3.8
     - The active power row admits 16 of its 20 triggers, because the read shuts out the rest.
     - moderate
     - The bench counts its windows and prints the power with every trigger admitted and no read.
     - active_power_full_gating
   * - R3.9
     - vdd_sw droops at every clock edge, and the switched logic's timing was signed off at 1.08 V.
     - moderate
     - The power_switch bench prints the droop at a clock edge, and a chain of the kit's inverters
       at the drooped rail gives the derate it needs. It needs 12.3% at ss -40 C against the flow's
       5%, so the row stays open.
     - power_switch bench; droop_derate
   * - R3.10
     - At every detection d1b rose to 1.95 V and clrb to 1.54 V, 0.13 um gates well above their rating
       and a PMOS drain forward-biased into its well.
     - serious
     - The switch sits on the node and the long device under it, with short long devices and a MOS
       capacitor on each node, so neither node can be pulled above vdd.
     - pixel_node_peaks at every corner; dead_time rows
   * - R3.11
     - At ss_cold the search landed at 4.855 ns and at ss, 105 C at 4.791 ns, and one code's window
       moved by up to 61 ps from one trigger to the next. ngspice's charge tolerance (1e-14 C) is
       more than any node of the column holds, so its truncation check cut no step and the step
       crossed each ramp inverter's switching in 0.3 to 0.5 ns.
     - serious
     - A charge tolerance of 1e-15 C in every deck and 1e-16 C in the decks whose figures are edges;
       the same window then repeats within 15 ps and ss_cold lands inside the margin.
     - gate_delay_resolution, against half the step and a tenth of the tolerance
   * - R3.12
     - The documents did not say that a held code places the edge only near its search's temperature
       and vdd.
     - minor
     - Datasheet and README tell the host to search again after either changes.
     - none (documents only)
