* gate_gen: window edges at the far end of the column, at trim codes 0, 32 and 63

.param code=32
.include ../cells/kiln_gate_gen.sp
.include ../cells/kiln_pixel.sp
.include ../cells/kiln_replica.sp
.include ../cells/kiln_sampler.sp
.include iref_source.sp

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source

* controls through 200 Ohm
* a second trigger edge at 9 ns falls inside the window and must be ignored
vtrig trigs 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 9n 0 9.1n {vdd})
rtrig trigs trig 200
vref refs 0 pwl(0 0 6n 0 6.1n {vdd})
rref refs ref 200
ven ens 0 {vdd}
ren ens en 200
vpd pds 0 0
rpd pds pd 200
* Reset is held through the operating point and released before the first trigger, so the
* window latch starts clear instead of wherever the operating point leaves it.
vrst rsts 0 pwl(0 0 0.4n 0 0.5n {vdd})
rrst rsts rst_n 200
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
xwrep rep 0 cparasitic c=51f
xsamp rep ref samp vdd 0 kiln_sampler

.save v(trig) v(off_h) v(arm_hb) v(vq) v(gate) v(c7) v(rep) v(samp) v(win) v(vcas) v(vdd) v(vddh)
.tran 20p 30n

.control
* the arming edge at both ends of the trim and at mid-code, and the window's width
foreach code 0 32 63
  alterparam code = $code
  reset
  tran 20p 30n
  let half = v(vdd)[0] / 2
  let halfh = v(vddh)[0] / 2
  set halfv = "$&half"
  set halfhv = "$&halfh"
  meas tran t_trig when v(trig)=$halfv rise=1
  meas tran off_fall when v(off_h)=$halfhv fall=1
  meas tran armhb_fall when v(arm_hb)=$halfhv fall=1
  meas tran armhb_rise when v(arm_hb)=$halfhv rise=1
  meas tran cath_rise when v(c7)=$halfhv rise=1
  meas tran vq_rise when v(vq)=$halfhv rise=1
  meas tran gate_rise when v(gate)=$halfv rise=1
  meas tran gate_fall when v(gate)=$halfv fall=1
  meas tran off_rise when v(off_h)=$halfhv rise=1
  meas tran vq_fall when v(vq)=$halfhv fall=1
  meas tran rep_fall when v(rep)=$halfv fall=1
  meas tran vcas_v find v(vcas) at=0.9n
  meas tran samp_at_ref_v find v(samp) at=8n
  meas tran second_trig_gate_v find v(gate) at=22n
  let t_offh_fall_ns_code$code = (off_fall-t_trig)*1e9
  let t_armhb_fall_ns_code$code = (armhb_fall-t_trig)*1e9
  let t_arm_ns_code$code = (cath_rise-t_trig)*1e9
  let t_vq_rise_ns_code$code = (vq_rise-t_trig)*1e9
  let t_gate_rise_ns_code$code = (gate_rise-t_trig)*1e9
  let t_gate_fall_ns_code$code = (gate_fall-t_trig)*1e9
  let t_offh_rise_ns_code$code = (off_rise-t_trig)*1e9
  let t_vq_fall_ns_code$code = (vq_fall-t_trig)*1e9
  let t_rep_fall_ns_code$code = (rep_fall-t_trig)*1e9
  let arm_pulse_ns_code$code = (armhb_rise-armhb_fall)*1e9
  let arm_lead_ns_code$code = (gate_rise-cath_rise)*1e9
  let window_ns_code$code = (gate_fall-gate_rise)*1e9
  let arm_hb_low_v_code$code = vecmin(v(arm_hb))
  let vcas_v_code$code = vcas_v
  let samp_at_ref_v_code$code = samp_at_ref_v
  let second_trig_gate_v_code$code = second_trig_gate_v
  print arm_hb_low_v_code$code vcas_v_code$code samp_at_ref_v_code$code second_trig_gate_v_code$code
  print t_offh_fall_ns_code$code t_armhb_fall_ns_code$code t_arm_ns_code$code t_vq_rise_ns_code$code t_gate_rise_ns_code$code t_gate_fall_ns_code$code t_offh_rise_ns_code$code t_vq_fall_ns_code$code t_rep_fall_ns_code$code arm_pulse_ns_code$code arm_lead_ns_code$code window_ns_code$code
  setplot const
end
.endc

.end
