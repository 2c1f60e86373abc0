kiln_pixel development testbench

.include ../cells/kiln_pixel.sp
.include spad.sp

.param t1=20n t2=70n t3=120n
.param tph1={t1+6.5n} tph2={t2+14n}

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvddl vddl 0 {vddh}
vanode anode 0 -12

* vcas replica: hv diode of the cascode's W/L on vdd, 0.2 uA
ivcas vddl vcas 0.2u
xvcas vcas vcas vdd 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcvcas vcas 0 cap_cmim w=10u l=10u

* column lines, 1 kOhm source impedance, 100 ps edges
voff off_s 0 pwl(0 {vddh}
+ {t1+4.45n} {vddh} {t1+4.55n} 0 {t1+15.45n} 0 {t1+15.55n} {vddh}
+ {t2+4.45n} {vddh} {t2+4.55n} 0 {t2+15.45n} 0 {t2+15.55n} {vddh}
+ {t3+4.45n} {vddh} {t3+4.55n} 0 {t3+15.45n} 0 {t3+15.55n} {vddh})
roff off_s off_h 1k
varm arm_s 0 pwl(0 {vddh}
+ {t1+4.95n} {vddh} {t1+5.05n} 0 {t1+5.45n} 0 {t1+5.55n} {vddh}
+ {t2+4.95n} {vddh} {t2+5.05n} 0 {t2+5.45n} 0 {t2+5.55n} {vddh}
+ {t3+4.95n} {vddh} {t3+5.05n} 0 {t3+5.45n} 0 {t3+5.55n} {vddh})
rarm arm_s arm_hb 1k
vvq vq_s 0 pwl(0 0
+ {t1+4.95n} 0 {t1+5.05n} {vddh} {t1+15.45n} {vddh} {t1+15.55n} 0
+ {t2+4.95n} 0 {t2+5.05n} {vddh} {t2+15.45n} {vddh} {t2+15.55n} 0
+ {t3+4.95n} 0 {t3+5.05n} {vddh} {t3+15.45n} {vddh} {t3+15.55n} 0)
rvq vq_s vq 1k
vgate gate_s 0 pwl(0 0
+ {t1+5.55n} 0 {t1+5.65n} {vdd} {t1+14.95n} {vdd} {t1+15.05n} 0
+ {t2+5.55n} 0 {t2+5.65n} {vdd} {t2+14.95n} {vdd} {t2+15.05n} 0
+ {t3+5.55n} 0 {t3+5.65n} {vdd} {t3+14.95n} {vdd} {t3+15.05n} 0)
rgate gate_s gate 1k
xcoff off_h 0 cparasitic c=5f
xcarm arm_hb 0 cparasitic c=5f
xcvq vq 0 cparasitic c=5f
xcgate gate 0 cparasitic c=5f

* frame reset, then a read of the pixel after the third window
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_b 1k
vpre pre_s 0 pwl(0 0 150n 0 150.1n {vdd})
rpre pre_s pre_b 1k
xpre bl pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vsel sel_s 0 pwl(0 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0)
rsel sel_s rsel 1k
xcbl bl 0 cparasitic c=28f

* photons
vph ph 0 pwl(0 0 {tph1} 0 {tph1+50p} {vdd} {tph1+150p} {vdd} {tph1+200p} 0
+ {tph2} 0 {tph2+50p} {vdd} {tph2+150p} {vdd} {tph2+200p} 0)

xspad cath anode ph spad
xpix cath vq arm_hb off_h vcas gate rst_b rsel bl vdd vddh 0 kiln_pixel

.tran 0.1n 170n
.save v(cath) v(xpix.sn) v(xpix.inv) v(xpix.det) v(xpix.mem) v(xpix.d1b) v(xpix.rch) v(xpix.clrb) v(xpix.rch_hb) v(bl) v(gate) i(vvddh) v(vcas)

.meas tran tfall when v(cath)={0.9*vddh} fall=1 from=26n
.meas tran trise when v(cath)={0.9*vddh} rise=1 from=26.7n
.meas tran dead_time_ns param='(trise - tfall)*1e9'
.meas tran sn_min_v min v(xpix.sn) from=26.5n to=28.5n
.meas tran tdet1 when v(xpix.det)={vdd/2} rise=1 from=26n
.meas tran tdet2 when v(xpix.det)={vdd/2} fall=1 from=26.6n
.meas tran det_width_ns param='(tdet2 - tdet1)*1e9'
.meas tran qh integ i(vvddh) from=85n to=95n
.meas tran vddh_charge_fc param='-qh*1e15'
.meas tran cath_peak_v max v(cath) from=85n to=95n
.meas tran mem_v find v(xpix.mem) at=149n
.meas tran bl_v find v(bl) at=159n
.meas tran vcas_v find v(vcas) at=5n

* hold-off and pulse-width nodes over all three windows, both detections included
.meas tran d1b_peak_v max v(xpix.d1b) from=15n to=140n
.meas tran clrb_peak_v max v(xpix.clrb) from=15n to=140n
.meas tran d1b_over_vdd_v param='d1b_peak_v - vdd'
.meas tran clrb_over_vdd_v param='clrb_peak_v - vdd'
.meas tran node_over_vdd_v param='max(d1b_over_vdd_v, clrb_over_vdd_v)'

.end
