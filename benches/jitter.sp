* jitter: noise of the arming ramp's starved current and of the arbiter's input device, for the edge jitter estimate

.param code=32
.include ../cells/kiln_gate_gen.sp
.include ../cells/kiln_pixel.sp
.include ../cells/kiln_replica.sp
.include ../cells/kiln_sampler.sp
.include iref_source.sp

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source

* controls through 200 Ohm; trig is the noise analysis's input, at 0 V for the operating point
vtrig trigs 0 dc 0 ac 1 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
rtrig trigs trig 200
vref refs 0 pwl(0 0 6n 0 6.1n {vdd})
rref refs ref 200
ven ens 0 {vdd}
ren ens en 200
vpd pds 0 0
rpd pds pd 200
* reset held through the operating point, as in the trim deck; the bias does not depend on it
vrst rsts 0 dc 0 pwl(0 0 0.4n 0 0.5n {vdd})
rrst rsts rst_n 200
vb0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xgen trig en t0 t1 t2 t3 t4 t5 pd rst_n iref arm_hb off_h vq gate vcas win vdd vddh 0 kiln_gate_gen

* eight pixels and the replica with their line loads, as in the gate_gen bench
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
xwvq vq 0 cparasitic c=24f
xwarm arm_hb 0 cparasitic c=24f
xwoff off_h 0 cparasitic c=24f
xwvcas vcas 0 cparasitic c=24f
xwgate gate 0 cparasitic c=24f
xrep vq arm_hb off_h vcas rep vdd vddh 0 kiln_replica
xwrep rep 0 cparasitic c=51f
xsamp rep ref samp vdd 0 kiln_sampler

* The arming ramp's starver, copied with its series switch on and its drain held at the
* inverter's threshold. A noiseless follower puts the generator's own bias on its gate, so the
* spectrum holds the starver, the mirror, the DAC and the iref source. 1 V out per uA.
ebias g 0 xgen.vbn 0 1
xstarve drain g switch 0 sg13_lv_nmos w=3u l=4u ng=6 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xswitch switch vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vthreshold held 0 {vdd/2}
vsense held drain 0
hramp ramp_noise 0 vsense 1e6

* One input device of the arbiter's NOR gates copied at its switching point, gate and drain at
* vdd/2. Its input-referred noise comes from vgate.
vgate gin 0 dc {vdd/2} ac 1
xinput idrain gin 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
vidrain iheld 0 {vdd/2}
visense iheld idrain 0
hinput input_noise 0 visense 1e6

.control
op
let ramp_current_a = i(vsense)
print ramp_current_a
option sparse
noise v(ramp_noise) vtrig dec 10 1k 20G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ramp_noise.txt onoise_spectrum
setplot const
noise v(input_noise) vgate dec 10 1k 20G
setplot noise3
wrdata sampler_noise.txt inoise_spectrum
setplot const
option klu
tran 10p 9n
let half = v(vdd)[0] / 2
set halfv = "$&half"
meas tran q_rise when v(xgen.q)=$halfv rise=1
meas tran ramp_cross when v(xgen.r1)=$halfv fall=1
meas tran ck_rise when v(xsamp.rc)=$halfv fall=1
meas tran rep_cross when v(rep)=$halfv fall=1
let split = abs(v(xsamp.na) - v(xsamp.nb))
meas tran decided when split=$halfv rise=1
let decide_ns = (decided - rep_cross) * 1e9
let ramp_ns = (ramp_cross - q_rise) * 1e9
let dramp = deriv(v(xgen.r1))
let drep = deriv(v(rep))
meas tran ramp_slope_v_per_s find dramp at=ramp_cross
meas tran rep_slope_v_per_s find drep at=rep_cross
print ramp_ns decide_ns ramp_slope_v_per_s rep_slope_v_per_s
.endc

.end
