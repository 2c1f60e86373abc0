* spad: testbench model of the external SPAD, for benches only

* The avalanche is a latch: a photon pulse on ph (about 100 ps to 1 V) sets it once the
* excess bias is well above zero, and it holds while its current stays above 100 uA.
* Every function here is smooth. An unarmed pixel clamps its cathode at 0 V, which puts the
* junction exactly at breakdown, and a comparison or max() resting there made ngspice cut its
* step to nothing.
.subckt spad cath anode ph

* junction
cj cath anode 20f

* excess bias over the 12 V breakdown
* Bounded by a tanh at 100 V, within 0.04% up to 3.6 V. The operating point's first Newton
* steps put the junction near 1e165 V, and the knee's square overflowed there.
bex ex 0 v = 100 * tanh((v(cath, anode) - 12) / 100)

* avalanche path: 12 V breakdown behind 1 kOhm
* The knee is a hyperbola with a 5 mV corner in place of max(ex, 0). It leaves 5 uA at the
* knee itself, times a latch state of about 1e-9 at rest.
bav cath anode i = v(on) * (v(ex) + sqrt(v(ex) * v(ex) + 1e-4)) / 2k

* latch state, 20 ps
* An avalanche builds up over tens of ps. With a 5 ps state and the loop gain of 10 of its
* 50 mV sigmoid, the state regenerated with a time constant of about 0.6 ps, and with the
* charge tolerance of the configuration column runs stopped with 'timestep too small' as a
* photon set it (tt sample 4 at 1009.72 ns, 0.03 ns into its photon, 2026-12-21); at 20 ps
* that run and four more that had stopped read both patterns.
* A photon sets it only above 0.5 V of excess bias (50 mV wide), so the clamped cathode sits
* ten widths below that threshold. The hold term needs the avalanche current above 120 uA
* (0.12 V over breakdown, 10 mV wide), because the 20 ps state lets go some 25 uA after it:
* the avalanche ends near 93 uA at tt (spad_check). It is gated by the state's own sigmoid
* around one half.
* A plain smooth OR of photon and hold has a loop gain of one in its off state and fires by
* itself; gated, the off state's loop gain is below 1e-7.
bset set 0 v = 1 - (1 - (0.5 + 0.5 * tanh((v(ph) - 0.5) / 0.05)) * (0.5 + 0.5 * tanh((v(ex) - 0.5) / 0.05)))
+ * (1 - (0.5 + 0.5 * tanh((v(on) - 0.5) / 0.05)) * (0.5 + 0.5 * tanh((v(ex) - 0.12) / 0.01)))
rstate set on 1k
cstate on 0 20f

.ends spad
