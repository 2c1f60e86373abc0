kiln-gate trim: search co-simulated with the column, then the gate delay at the searched code
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp
.include logic_cosim.sp

* trig-to-clk phase in ns; the search must land the same at any phase
.param phase=0

* Some mismatch samples stopped with 'timestep too small' at the bias block's mirror node
* during the search; a junction gmin of 10 pS carries them through.
.option gmin=1e-11
.param t_cal=30n t_frame=2500n t_measure=2600n

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vanode anode 0 -12
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k

* ports through 200 Ohm; ref is exactly 5.0 ns after trig at the source
* clk 100 MHz as a digital event stream into the co-simulated logic, rising 1.3 ns after the
* bench's 10 ns grid (plus phase), so no clock event lands on a source's corner
vclkctl clkctl 0 1
aclk clkctl d_clk clock100
.model clock100 d_osc(cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase={180-36*(phase+1.3)} rise_delay=10p fall_delay=10p)
* reset falls after time zero, so the co-simulated flops on ref see an edge
vrst rst_s 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0 14.95n 0 15.05n {vdd})
rrst rst_s rst_n 200
vcal cal_s 0 pwl(0 0 {t_cal-0.05n} 0 {t_cal+0.05n} {vdd} {t_cal+19.95n} {vdd} {t_cal+20.05n} 0)
rcal cal_s cal 200
vframe frame_s 0 pwl(0 0 {t_frame-0.05n} 0 {t_frame+0.05n} {vdd} {t_frame+19.95n} {vdd} {t_frame+20.05n} 0)
rframe frame_s frame 200
vread read 0 0
vpd pd 0 0
vtrig trig_s 0 pulse(0 {vdd} 50n 0.1n 0.1n 5n 50n)
rtrig trig_s trig 200
vref ref_s 0 pulse(0 {vdd} 55n 0.1n 0.1n 5n 50n)
rref ref_s ref 200

xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 hit samp win vdd vddh 0 kiln_column
xlogic d_clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vdd 0 kiln_logic_core
xw_dout dout 0 cparasitic c=10f
xw_dvalid dvalid 0 cparasitic c=10f
xw_busy busy 0 cparasitic c=10f
xw_err cal_err 0 cparasitic c=10f

xspad0 cath0 anode 0 spad
xspad1 cath1 anode 0 spad
* photons between arming and gate rising in the measured window must be stored (5.2, 5.45, 5.6 ns)
vph2 ph2 0 pwl(0 0 {t_measure+5.2n} 0 {t_measure+5.3n} 1 {t_measure+5.5n} 1 {t_measure+5.6n} 0)
vph4 ph4 0 pwl(0 0 {t_measure+5.45n} 0 {t_measure+5.55n} 1 {t_measure+5.75n} 1 {t_measure+5.85n} 0)
vph6 ph6 0 pwl(0 0 {t_measure+5.6n} 0 {t_measure+5.7n} 1 {t_measure+5.9n} 1 {t_measure+6.0n} 0)
xspad2 cath2 anode ph2 spad
xspad3 cath3 anode 0 spad
xspad4 cath4 anode ph4 spad
xspad5 cath5 anode 0 spad
xspad6 cath6 anode ph6 spad
xspad7 cath7 anode 0 spad

.save v(trig) v(ref) v(cath0) v(cath1) v(cath2) v(cath3) v(cath4) v(cath5) v(cath6) v(cath7) v(xcol.gate)
+ v(xcol.xstrip.xpix0.mem) v(xcol.xstrip.xpix2.mem) v(xcol.xpix4.mem) v(xcol.xpix6.mem) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(busy) v(cal_err)
.tran 2n 2650n

* searched code, read once the search is over
.meas tran b0 find v(code0) at={t_frame}
.meas tran b1 find v(code1) at={t_frame}
.meas tran b2 find v(code2) at={t_frame}
.meas tran b3 find v(code3) at={t_frame}
.meas tran b4 find v(code4) at={t_frame}
.meas tran b5 find v(code5) at={t_frame}
.meas tran code param='(b0>vdd/2)+2*(b1>vdd/2)+4*(b2>vdd/2)+8*(b3>vdd/2)+16*(b4>vdd/2)+32*(b5>vdd/2)'
.meas tran busy_end find v(busy) at={t_frame}
.meas tran cal_err_flag find v(cal_err) at={t_frame}

* the first window after the frame reset
.meas tran t_trig when v(trig)='vdd/2' rise=1 td={t_measure}
.meas tran t_ref when v(ref)='vdd/2' rise=1 td={t_measure}
.meas tran t0 when v(cath0)='vddh/2' rise=1 td={t_measure}
.meas tran t1 when v(cath1)='vddh/2' rise=1 td={t_measure}
.meas tran t2 when v(cath2)='vddh/2' rise=1 td={t_measure}
.meas tran t3 when v(cath3)='vddh/2' rise=1 td={t_measure}
.meas tran t4 when v(cath4)='vddh/2' rise=1 td={t_measure}
.meas tran t5 when v(cath5)='vddh/2' rise=1 td={t_measure}
.meas tran t6 when v(cath6)='vddh/2' rise=1 td={t_measure}
.meas tran t7 when v(cath7)='vddh/2' rise=1 td={t_measure}
.meas tran t_gate when v(xcol.gate)='vdd/2' rise=1 td={t_measure}
.meas tran ref_lag_ns param='(t_ref-t_trig)*1e9'
.meas tran gate_delay_ns param='(t7-t_trig)*1e9'
.meas tran mem0 find v(xcol.xstrip.xpix0.mem) at={t_measure+40n}
.meas tran mem2 find v(xcol.xstrip.xpix2.mem) at={t_measure+40n}
.meas tran mem4 find v(xcol.xpix4.mem) at={t_measure+40n}
.meas tran mem6 find v(xcol.xpix6.mem) at={t_measure+40n}
.meas tran early_photons_lost param='(mem2>vdd/2)+(mem4>vdd/2)+(mem6>vdd/2)+(mem0<vdd/2)'
.meas tran arm_lead_ps param='(t_gate-max(max(max(t0,t1),max(t2,t3)),max(max(t4,t5),max(t6,t7))))*1e12'
.end
