kiln-gate strip: dead time after a detection, and a photon just before the window ends

.include ../cells/kiln_pixel.sp
.include ../cells/kiln_sense_amp.sp
.include ../cells/kiln_strip.sp
.include ../cells/kiln_gate_gen.sp
.include spad.sp
.include iref_source.sp
.include bitline_loads.sp

* first window opens at 20 ns, the second at 70 ns
.param tw1=20n tw2=70n
.param tph1={tw1+6.5n} tph2={tw2+14n}

* supplies; the strip's vddh is measured on its own source
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vlines vlines 0 {vddh}
vanode anode 0 -12

* vcas from the gate generator's own source, fed by the chip's bias block, on the lines' vddh
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vpd pd_s 0 0
vpdb pdb_s 0 {vdd}
rpd pd_s pd 1k
rpdb pdb_s pdb 1k
xpin iref nsrc pdb vdd 0 kiln_iref_pin
xvcas iref nsrc pd vcas vdd vlines 0 kiln_vcas

* column lines through 1 kOhm, 100 ps edges, two gate cycles
voff off_s 0 pulse({vddh} 0 {tw1+4.45n} 0.1n 0.1n 10.9n 50n 2)
varm arm_s 0 pulse({vddh} 0 {tw1+4.95n} 0.1n 0.1n 0.4n 50n 2)
vvq vq_s 0 pulse(0 {vddh} {tw1+4.95n} 0.1n 0.1n 10.4n 50n 2)
vgate gate_s 0 pulse(0 {vdd} {tw1+5.55n} 0.1n 0.1n 9.3n 50n 2)
roff off_s off_h 1k
rarm arm_s arm_hb 1k
rvq vq_s vq 1k
rgate gate_s gate 1k

* read controls idle: bitline precharged, no row selected
vrst rst_s 0 {vdd}
vpre pre_s 0 0
vsae sae_s 0 0
vsel sel_s 0 0
vvref vref_s 0 {0.7*vdd}
rrst rst_s rst_b 1k
rpre pre_s pre_b 1k
rsae sae_s sae 1k
rsel0 sel_s rsel0 1k
rsel1 sel_s rsel1 1k
rsel2 sel_s rsel2 1k
rsel3 sel_s rsel3 1k
rvref vref_s vref 1k

* pixels 4 to 7 on the bitline: the upper wire and four select devices on empty memories
rsel_upper sel_s rsel_upper 1k
xupper bl rsel_upper rst_b vdd 0 upper_bitline
* the logic's input on hit
xw_hit hit 0 cparasitic c=5f

* SPADs; only pixel 0 sees photons
vph0 ph0 0 pwl(0 0 {tph1} 0 {tph1+50p} {vdd} {tph1+150p} {vdd} {tph1+200p} 0
+ {tph2} 0 {tph2+50p} {vdd} {tph2+150p} {vdd} {tph2+200p} 0)
vph_dark ph_dark 0 0
xspad0 cath0 anode ph0 spad
xspad1 cath1 anode ph_dark spad
xspad2 cath2 anode ph_dark spad
xspad3 cath3 anode ph_dark spad

xstrip cath0 cath1 cath2 cath3 vq arm_hb off_h vcas gate rst_b rsel0 rsel1 rsel2 rsel3
+ bl pre_b sae vref hit vdd vddh 0 kiln_strip

.tran 0.1n 100n
.save v(cath0) v(xstrip.xpix0.sn) v(xstrip.xpix0.det) i(vvddh)

* first window: avalanche to re-arm
.meas tran t_fall when v(cath0)={0.9*vddh} fall=1 from={tph1-0.5n}
.meas tran t_rise when v(cath0)={0.9*vddh} rise=1 from={tph1+0.2n}
.meas tran dead_time_ns param='(t_rise - t_fall)*1e9'
.meas tran sn_min_v min v(xstrip.xpix0.sn) from={tph1} to={tph1+2n}
.meas tran t_det_set when v(xstrip.xpix0.det)={0.5*vdd} rise=1 from={tph1}
.meas tran t_det_clear when v(xstrip.xpix0.det)={0.5*vdd} fall=1 from={tph1+0.1n}
.meas tran det_width_ns param='(t_det_clear - t_det_set)*1e9'

* second window: photon 1 ns before the end, nothing may re-arm after it
.meas tran q_vddh integ i(vvddh) from={tw2+15n} to={tw2+25n}
.meas tran vddh_charge_fc param='-q_vddh*1e15'
.meas tran cath_peak_v max v(cath0) from={tw2+15n} to={tw2+25n}

.end
