* spad: testbench model of the external SPAD, for benches only

* The avalanche is a latch: a photon pulse on ph (about 100 ps to vdd) sets it while the
* excess bias is positive, and it holds while its current stays above 100 uA. The
* behavioural sources are a bench stand-in for the device, never part of the macro.
.subckt spad cath anode ph

* junction
cj cath anode 20f

* avalanche path: 12 V breakdown behind 1 kOhm
bav cath anode i = v(on) * max(v(cath, anode) - 12, 0) / 1k

* latch state, 5 ps
bset set 0 v = ((v(ph) > 0.5 && v(cath, anode) > 12) || (v(on) > 0.5 && v(cath, anode) > 12.1)) ? 1 : 0
rstate set on 1k
cstate on 0 5f

.ends spad
