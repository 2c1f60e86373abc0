* gate_gen: window edges at the far end of the column, fixed trim code

.param code=32
.include ../cells/kiln_gate_gen.sp
.include ../cells/kiln_pixel.sp
.include ../cells/kiln_replica.sp
.include ../cells/kiln_sampler.sp

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
virs vdda 0 {vdd}
iref vdda irefs 10u
rirs vdda irefs 10meg
rir irefs iref 1k

* controls through 1 kOhm
* a second trigger edge at 9 ns falls inside the window and must be ignored
vtrig trigs 0 pwl(0 0 1n 0 1.08n {vdd} 4n {vdd} 4.08n 0 9n 0 9.08n {vdd})
rtrig trigs trig 1k
vref refs 0 pwl(0 0 6n 0 6.08n {vdd})
rref refs ref 1k
ven ens 0 {vdd}
ren ens en 1k
vpd pds 0 0
rpd pds pd 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k
vb0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xgen trig en t0 t1 t2 t3 t4 t5 pd rst_n iref arm_hb off_h vq gate vcas win vdd vddh 0 kiln_gate_gen

* eight pixels, each cathode on a 20 fF junction, memory idle
x0 vq arm_hb off_h vcas gate c0 vdd vddh 0 loaded_pixel
x1 vq arm_hb off_h vcas gate c1 vdd vddh 0 loaded_pixel
x2 vq arm_hb off_h vcas gate c2 vdd vddh 0 loaded_pixel
x3 vq arm_hb off_h vcas gate c3 vdd vddh 0 loaded_pixel
x4 vq arm_hb off_h vcas gate c4 vdd vddh 0 loaded_pixel
x5 vq arm_hb off_h vcas gate c5 vdd vddh 0 loaded_pixel
x6 vq arm_hb off_h vcas gate c6 vdd vddh 0 loaded_pixel
x7 vq arm_hb off_h vcas gate c7 vdd vddh 0 loaded_pixel
.subckt loaded_pixel vq arm_hb off_h vcas gate cath vdd vddh vss
xpix cath vq arm_hb off_h vcas gate vdd vss vdd vdd vddh vss kiln_pixel
cj cath vss 20f
.ends loaded_pixel

* 160 um of each line
xwvq vq 0 cparasitic c=24f
xwarm arm_hb 0 cparasitic c=24f
xwoff off_h 0 cparasitic c=24f
xwvcas vcas 0 cparasitic c=24f
xwgate gate 0 cparasitic c=24f

* replica beyond pixel 7 and its return wire to the sampler
xrep vq arm_hb off_h vcas rep vdd vddh 0 kiln_replica
xwrep rep 0 cparasitic c=27f
xsamp rep ref samp vdd 0 kiln_sampler

* At -40 C the nodes between off devices carry no junction conductance in the OSDI models,
* and the operating point fails at ss_cold without a shunt. 1 TOhm to ground is far below
* any leakage that matters here.
.option rshunt=1e12

.save v(trig) v(off_h) v(arm_hb) v(vq) v(gate) v(c7) v(rep) v(samp) v(win) v(vcas)
.tran 20p 30n

.meas tran t_trig when v(trig)={vdd/2} rise=1
.meas tran off_fall when v(off_h)={vddh/2} fall=1
.meas tran armhb_fall when v(arm_hb)={vddh/2} fall=1
.meas tran armhb_rise when v(arm_hb)={vddh/2} rise=1
.meas tran cath_rise when v(c7)={vddh/2} rise=1
.meas tran vq_rise when v(vq)={vddh/2} rise=1
.meas tran gate_rise when v(gate)={vdd/2} rise=1
.meas tran gate_fall when v(gate)={vdd/2} fall=1
.meas tran off_rise when v(off_h)={vddh/2} rise=1
.meas tran vq_fall when v(vq)={vddh/2} fall=1
.meas tran rep_fall when v(rep)={vdd/2} fall=1
.meas tran vcas_v find v(vcas) at=0.9n
.meas tran samp_at_ref_v find v(samp) at=8n
.meas tran second_trig_gate_v find v(gate) at=22n

* figures
.meas tran t_offh_fall_ns param='(off_fall-t_trig)*1e9'
.meas tran t_armhb_fall_ns param='(armhb_fall-t_trig)*1e9'
.meas tran t_arm_ns param='(cath_rise-t_trig)*1e9'
.meas tran t_vq_rise_ns param='(vq_rise-t_trig)*1e9'
.meas tran t_gate_rise_ns param='(gate_rise-t_trig)*1e9'
.meas tran t_gate_fall_ns param='(gate_fall-t_trig)*1e9'
.meas tran t_offh_rise_ns param='(off_rise-t_trig)*1e9'
.meas tran t_vq_fall_ns param='(vq_fall-t_trig)*1e9'
.meas tran t_rep_fall_ns param='(rep_fall-t_trig)*1e9'
.meas tran arm_pulse_ns param='(armhb_rise-armhb_fall)*1e9'
.meas tran arm_lead_ns param='(gate_rise-cath_rise)*1e9'
.meas tran window_ns param='(gate_fall-gate_rise)*1e9'

.end
