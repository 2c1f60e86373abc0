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
     - The return wire (27 fF) is in the column netlist, and the trim bench measures pixel 7's cathode
       itself, so the readout delay, the inverter's trip point and the sampler's own lag all show in
       gate_delay at every corner. A matched path on ref is not built, because the measured edge stays
       within 4.97 to 5.01 ns at every corner measured without it.
     - trim bench (rows gate_delay, gate_delay_mismatch and gate_delay_phases)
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
