* spad: testbench model of the external SPAD, for benches only

* The avalanche is a latch: a photon pulse on ph (about 100 ps to vdd) sets it while the
* excess bias is positive, and it holds while its current stays above 100 uA. The
* behavioural sources are a bench stand-in for the device, never part of the macro.
.subckt spad cath anode ph

* junction
cj cath anode 20f

* avalanche path: 12 V breakdown behind 1 kOhm, with a 5 mV softplus knee
bav cath anode i = v(on) * (max(v(cath, anode) - 12, 0) + 5m * ln(1 + exp(-abs(v(cath, anode) - 12) / 5m))) / 1k

* latch state, 5 ps
* Every term is a sigmoid rather than a comparison. With hard thresholds, an avalanche held
* by the arming device's falling current sat on the 100 uA hold threshold and ngspice cut
* its step to nothing there. The photon term needs 50 mV of excess bias, so a photon on a
* clamped cathode (exactly 12 V) does not fire, and the hold term is gated by the state
* around one half, so the off state has a loop gain well below one.
.func sig(x) {1 / (1 + exp(-max(min(x, 60), -60)))}
bset set 0 v = 1 - (1 - sig((v(ph) - 0.5) / 50m) * sig((v(cath, anode) - 12.05) / 5m))
+ * (1 - sig((v(on) - 0.5) / 50m) * sig((v(cath, anode) - 12.1) / 5m))
rstate set on 1k
cstate on 0 5f

.ends spad
