kiln-gate early hits: photons between arming and gate rising, and during the arming pulse, on drawn and schematic pixels
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp

* code near the searched one, and the trig-to-arming delay the photon during the pulse is placed from
.param code=20 t_arm=5.1n after_arm=0.75n
.param t_trig=30n

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vanode anode 0 -12
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vvref vref 0 {0.7*vdd}

* fixed code and controls, through 1 kOhm
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
rc5 c5 code5 1k
ven en_s 0 {vdd}
ren en_s en 1k
vpd pd 0 0
vrst rst_s 0 pwl(0 0 9.95n 0 10.05n {vdd})
rrst rst_s rst_n 1k
* frame reset of the memories, done before the window
vrstb rst_b_s 0 pwl(0 0 19.95n 0 20.05n {vdd})
rrstb rst_b_s rst_b 1k
* after the window, a read of each row: precharge, select, then sae 5 ns into the select
.param t_read=50n
vpre pre_s 0 pulse({vdd} 0 {t_read} 50p 50p 4n 12n 8)
rpre pre_s pre_b 1k
vsae sae_s 0 pulse(0 {vdd} {t_read+9.5n} 50p 50p 2n 12n 8)
rsae sae_s sae 1k
vsel0 sel0 0 pulse(0 {vdd} {t_read+4.5n} 50p 50p 7n 1)
vsel1 sel1 0 pulse(0 {vdd} {t_read+16.5n} 50p 50p 7n 1)
vsel2 sel2 0 pulse(0 {vdd} {t_read+28.5n} 50p 50p 7n 1)
vsel3 sel3 0 pulse(0 {vdd} {t_read+40.5n} 50p 50p 7n 1)
vsel4 sel4 0 pulse(0 {vdd} {t_read+52.5n} 50p 50p 7n 1)
vsel5 sel5 0 pulse(0 {vdd} {t_read+64.5n} 50p 50p 7n 1)
vsel6 sel6 0 pulse(0 {vdd} {t_read+76.5n} 50p 50p 7n 1)
vsel7 sel7 0 pulse(0 {vdd} {t_read+88.5n} 50p 50p 7n 1)
rsel0 sel0 rsel0 1k
rsel1 sel1 rsel1 1k
rsel2 sel2 rsel2 1k
rsel3 sel3 rsel3 1k
rsel4 sel4 rsel4 1k
rsel5 sel5 rsel5 1k
rsel6 sel6 rsel6 1k
rsel7 sel7 rsel7 1k
vtrig trig_s 0 pwl(0 0 {t_trig-0.05n} 0 {t_trig+0.05n} {vdd} {t_trig+4.95n} {vdd} {t_trig+5.05n} 0)
xtrig trig trig_s vdd 0 sg13g2_buf_1
vref ref 0 0

xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 hit samp win vdd vddh 0 kiln_column
xw_samp samp 0 cparasitic c=5f
xw_win win 0 cparasitic c=5f
xw_hit hit 0 cparasitic c=5f

* photons, each pair on a drawn pixel and a schematic one
* 5.2, 5.45 and 5.6 ns after trig, then one during the arming pulse
.param p0={t_trig+5.2n} p1={t_trig+5.45n} p2={t_trig+5.6n} p3={t_trig+t_arm+after_arm}
vph0 ph0 0 pwl(0 0 {p0} 0 {p0+0.1n} 1 {p0+0.3n} 1 {p0+0.4n} 0)
vph1 ph1 0 pwl(0 0 {p1} 0 {p1+0.1n} 1 {p1+0.3n} 1 {p1+0.4n} 0)
vph2 ph2 0 pwl(0 0 {p2} 0 {p2+0.1n} 1 {p2+0.3n} 1 {p2+0.4n} 0)
vph3 ph3 0 pwl(0 0 {p3} 0 {p3+0.1n} 1 {p3+0.3n} 1 {p3+0.4n} 0)
xspad0 cath0 anode ph0 spad
xspad1 cath1 anode ph1 spad
xspad2 cath2 anode ph2 spad
xspad3 cath3 anode ph3 spad
xspad4 cath4 anode ph0 spad
xspad5 cath5 anode ph1 spad
xspad6 cath6 anode ph2 spad
xspad7 cath7 anode ph3 spad

.save v(trig) v(cath0) v(cath1) v(cath2) v(cath3) v(cath4) v(cath5) v(cath6) v(cath7)
+ v(xcol.gate) v(xcol.arm_hb) v(hit) v(sae) v(xcol.bl)
+ v(xcol.xpix7.sn) v(xcol.xpix7.inv) v(xcol.xpix7.det) v(xcol.xpix7.d1b)
+ v(xcol.xpix7.rch) v(xcol.xpix7.clrb) v(xcol.xpix7.mem)
.tran 0.1n 150n

* arming and gate of the window
.meas tran t_trig_mid when v(trig)='vdd/2' rise=1 td=25n
.meas tran t3 when v(cath3)='vddh/2' rise=1 td=25n
.meas tran t7 when v(cath7)='vddh/2' rise=1 td=25n
.meas tran t_gate when v(xcol.gate)='vdd/2' rise=1 td=25n
.meas tran arm7_ns param='(t7-t_trig_mid)*1e9'
.meas tran gate_lead_ps param='(t_gate-t7)*1e12'
.meas tran hit3_after_arm_ns param='(p3+0.05n-t3)*1e9'
.meas tran hit7_after_arm_ns param='(p3+0.05n-t7)*1e9'

* read of each row, 1.5 ns after its sae; hit high is a stored hit
.meas tran read0 find v(hit) at={t_read+11n}
.meas tran read1 find v(hit) at={t_read+23n}
.meas tran read2 find v(hit) at={t_read+35n}
.meas tran read3 find v(hit) at={t_read+47n}
.meas tran read4 find v(hit) at={t_read+59n}
.meas tran read5 find v(hit) at={t_read+71n}
.meas tran read6 find v(hit) at={t_read+83n}
.meas tran read7 find v(hit) at={t_read+95n}
.meas tran drawn_lost param='(read0 < vdd/2) + (read1 < vdd/2) + (read2 < vdd/2) + (read3 < vdd/2)'
.meas tran schematic_lost param='(read4 < vdd/2) + (read5 < vdd/2) + (read6 < vdd/2) + (read7 < vdd/2)'
.meas tran hit_during_arming_lost param='(read3 < vdd/2) + (read7 < vdd/2)'
.end
