* model_rate: armed time of one window at pixel 7, gate generator at code 32

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source

* controls through 200 Ohm, one trigger at 1 ns
vtrig trigs 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
rtrig trigs trig 200
vref refs 0 pwl(0 0 6n 0 6.1n {vdd})
rref refs ref 200
ven ens 0 {vdd}
ren ens en 200
vpd pds 0 0
rpd pds pd 200
* Reset is held through the operating point, so the window latch starts clear.
vrst rsts 0 pwl(0 0 0.4n 0 0.5n {vdd})
rrst rsts rst_n 200

* code 32
vb0 t0 0 0
vb1 t1 0 0
vb2 t2 0 0
vb3 t3 0 0
vb4 t4 0 0
vb5 t5 0 {vdd}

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

* replica beyond pixel 7, its return wire and the sampler
xrep vq arm_hb off_h vcas rep vdd vddh 0 kiln_replica
xwrep rep 0 cparasitic c=51f
xsamp rep ref samp vdd 0 kiln_sampler

* The slow corner arms pixel 7 about 10 ns after trig at code 32, and its window ends about
* 11 ns later, so the run stops at 26 ns.
.tran 50p 26n
.save v(trig) v(c7) v(gate)

.meas tran t_trig when v(trig)={0.5*vdd} rise=1
.meas tran t_arm when v(c7)={0.5*vddh} rise=1
.meas tran t_gate_rise when v(gate)={0.5*vdd} rise=1
.meas tran t_gate_fall when v(gate)={0.5*vdd} fall=1
.meas tran arm_delay_ns param='(t_arm-t_trig)*1e9'
.meas tran armed_time_ns param='(t_gate_fall-t_arm)*1e9'
.meas tran gate_open_ns param='(t_gate_fall-t_gate_rise)*1e9'

.end
