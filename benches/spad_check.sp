kiln-gate spad_check: the bench SPAD armed and unarmed, each hit by one photon
.include spad.sp

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vanode anode 0 -12

* photon at 2 ns, 0.2 ns wide, as the column's stimulus makes them
vph ph 0 pwl(0 0 1.95n 0 2.05n 1 2.15n 1 2.25n 0)

* armed: cathode at vddh through the pixel's quench resistor, about 7 fF of pixel devices
xrq_armed vddh cath_armed 0 rhigh w=0.5u l=11u b=3
cpix_armed cath_armed 0 7f
xarmed cath_armed anode ph spad

* unarmed: vq low and the pixel's clamp device on
xrq_unarmed 0 cath_unarmed 0 rhigh w=0.5u l=11u b=3
xclamp cath_unarmed vddh 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cpix_unarmed cath_unarmed 0 7f
xunarmed cath_unarmed anode ph spad

.control
tran 1p 30n 0 10p

let ninety = v(vddh)[0] * 0.9
set ninetyv = "$&ninety"

meas tran t_photon when v(ph)=0.5 rise=1
meas tran on_armed max v(xarmed.on)
meas tran on_unarmed max v(xunarmed.on)
meas tran cath_low min v(cath_armed)
meas tran t_release when v(xarmed.on)=0.5 fall=1
meas tran ex_release find v(xarmed.ex) when v(xarmed.on)=0.5 fall=1
meas tran t_recovered when v(cath_armed)=$ninetyv rise=1 td=2n

* avalanche current at the release, from the excess bias by the model's own knee
let release_ua = (ex_release + sqrt(ex_release * ex_release + 1e-4)) / 2e3 * 1e6
let fired = on_armed gt 0.5
let fired_unarmed = on_unarmed gt 0.5
let quench_ps = (t_release - t_photon) * 1e12
let recovery_ns = (t_recovered - t_release) * 1e9
let cath_low_mv = cath_low * 1e3
print fired quench_ps release_ua cath_low_mv recovery_ns fired_unarmed
.endc

.end
