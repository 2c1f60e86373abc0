* window_end: hits stepped through the last 1.5 ns before gate falls and through pixel 7's arming
* edge, and the level each one stores

.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp

.param code=32
* trig to gate falling and trig to pixel 7's cathode at half of vddh, measured by a first run of
* two windows and set before the second run
.param tgf=16n tarm=5n

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vanode anode 0 -12
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k
xw_vref vref 0 cparasitic c=20f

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
* bitline precharged once, before the capacitance probes at the end
vpre pre_s 0 pwl(0 {vdd} 470n {vdd} 470.05n 0 479.95n 0 480n {vdd})
rpre pre_s pre_b 1k
vsae sae_s 0 0
rsae sae_s sae 1k
vsel sel_s 0 0
rsel sel_s rsel 1k

* memory reset before the first window and between windows, 17 ns each, and released from 475 ns
vrstb rst_b_s 0 pulse(0 {vdd} 24.95n 0.1n 0.1n 33n 50n 10)
rrstb rst_b_s rst_b 1k

* triggers every 50 ns from 30 ns
vtrig trig_s 0 pulse(0 {vdd} 29.95n 0.1n 0.1n 5n 50n 9)
rtrig trig_s trig 200
vref ref 0 0

xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel rsel rsel rsel rsel rsel rsel rsel hit samp win vdd vddh 0 kiln_column
xw_samp samp 0 cparasitic c=5f
xw_win win 0 cparasitic c=5f
xw_hit hit 0 cparasitic c=5f

* photons on pixels 4 to 7 (schematic, mem can be probed), one per pixel and window, at -3.1 to
* -1.7 ns from gate falling in 200 ps steps, -1.5 to 0 ns in 100 ps steps, and one 1 ns after it;
* then, in the windows at 380 and 430 ns, 40 ps photons from 0.4 ns before pixel 7's arming edge
* to 0.3 ns after it in 100 ps steps, short so that none overlaps the arming ramp
* A hit takes about 1.6 ns to empty its memory at ss_cold, so the sweep starts well before that.
vph4 ph4 0 pwl(
+ 0 0 {30e-9+tgf-3.1e-9-0.05e-9} 0 {30e-9+tgf-3.1e-9+0.05e-9} 1 {30e-9+tgf-3.1e-9+0.25e-9} 1
+ {30e-9+tgf-3.1e-9+0.35e-9} 0 {80e-9+tgf-2.3e-9-0.05e-9} 0 {80e-9+tgf-2.3e-9+0.05e-9} 1 {80e-9+tgf-2.3e-9+0.25e-9} 1
+ {80e-9+tgf-2.3e-9+0.35e-9} 0 {130e-9+tgf-1.5e-9-0.05e-9} 0 {130e-9+tgf-1.5e-9+0.05e-9} 1 {130e-9+tgf-1.5e-9+0.25e-9} 1
+ {130e-9+tgf-1.5e-9+0.35e-9} 0 {180e-9+tgf-1.1e-9-0.05e-9} 0 {180e-9+tgf-1.1e-9+0.05e-9} 1 {180e-9+tgf-1.1e-9+0.25e-9} 1
+ {180e-9+tgf-1.1e-9+0.35e-9} 0 {230e-9+tgf-0.7e-9-0.05e-9} 0 {230e-9+tgf-0.7e-9+0.05e-9} 1 {230e-9+tgf-0.7e-9+0.25e-9} 1
+ {230e-9+tgf-0.7e-9+0.35e-9} 0 {280e-9+tgf-0.3e-9-0.05e-9} 0 {280e-9+tgf-0.3e-9+0.05e-9} 1 {280e-9+tgf-0.3e-9+0.25e-9} 1
+ {280e-9+tgf-0.3e-9+0.35e-9} 0 {330e-9+tgf+1.0e-9-0.05e-9} 0 {330e-9+tgf+1.0e-9+0.05e-9} 1 {330e-9+tgf+1.0e-9+0.25e-9} 1
+ {330e-9+tgf+1.0e-9+0.35e-9} 0
+ {380e-9+tarm+(-0.4)*1e-9-0.02e-9} 0 {380e-9+tarm+(-0.4)*1e-9-0.01e-9} 1 {380e-9+tarm+(-0.4)*1e-9+0.01e-9} 1 {380e-9+tarm+(-0.4)*1e-9+0.02e-9} 0
+ {430e-9+tarm+(0.0)*1e-9-0.02e-9} 0 {430e-9+tarm+(0.0)*1e-9-0.01e-9} 1 {430e-9+tarm+(0.0)*1e-9+0.01e-9} 1 {430e-9+tarm+(0.0)*1e-9+0.02e-9} 0
+ )
vph5 ph5 0 pwl(
+ 0 0 {30e-9+tgf-2.9e-9-0.05e-9} 0 {30e-9+tgf-2.9e-9+0.05e-9} 1 {30e-9+tgf-2.9e-9+0.25e-9} 1
+ {30e-9+tgf-2.9e-9+0.35e-9} 0 {80e-9+tgf-2.1e-9-0.05e-9} 0 {80e-9+tgf-2.1e-9+0.05e-9} 1 {80e-9+tgf-2.1e-9+0.25e-9} 1
+ {80e-9+tgf-2.1e-9+0.35e-9} 0 {130e-9+tgf-1.4e-9-0.05e-9} 0 {130e-9+tgf-1.4e-9+0.05e-9} 1 {130e-9+tgf-1.4e-9+0.25e-9} 1
+ {130e-9+tgf-1.4e-9+0.35e-9} 0 {180e-9+tgf-1.0e-9-0.05e-9} 0 {180e-9+tgf-1.0e-9+0.05e-9} 1 {180e-9+tgf-1.0e-9+0.25e-9} 1
+ {180e-9+tgf-1.0e-9+0.35e-9} 0 {230e-9+tgf-0.6e-9-0.05e-9} 0 {230e-9+tgf-0.6e-9+0.05e-9} 1 {230e-9+tgf-0.6e-9+0.25e-9} 1
+ {230e-9+tgf-0.6e-9+0.35e-9} 0 {280e-9+tgf-0.2e-9-0.05e-9} 0 {280e-9+tgf-0.2e-9+0.05e-9} 1 {280e-9+tgf-0.2e-9+0.25e-9} 1
+ {280e-9+tgf-0.2e-9+0.35e-9} 0
+ {380e-9+tarm+(-0.3)*1e-9-0.02e-9} 0 {380e-9+tarm+(-0.3)*1e-9-0.01e-9} 1 {380e-9+tarm+(-0.3)*1e-9+0.01e-9} 1 {380e-9+tarm+(-0.3)*1e-9+0.02e-9} 0
+ {430e-9+tarm+(0.1)*1e-9-0.02e-9} 0 {430e-9+tarm+(0.1)*1e-9-0.01e-9} 1 {430e-9+tarm+(0.1)*1e-9+0.01e-9} 1 {430e-9+tarm+(0.1)*1e-9+0.02e-9} 0
+ )
vph6 ph6 0 pwl(
+ 0 0 {30e-9+tgf-2.7e-9-0.05e-9} 0 {30e-9+tgf-2.7e-9+0.05e-9} 1 {30e-9+tgf-2.7e-9+0.25e-9} 1
+ {30e-9+tgf-2.7e-9+0.35e-9} 0 {80e-9+tgf-1.9e-9-0.05e-9} 0 {80e-9+tgf-1.9e-9+0.05e-9} 1 {80e-9+tgf-1.9e-9+0.25e-9} 1
+ {80e-9+tgf-1.9e-9+0.35e-9} 0 {130e-9+tgf-1.3e-9-0.05e-9} 0 {130e-9+tgf-1.3e-9+0.05e-9} 1 {130e-9+tgf-1.3e-9+0.25e-9} 1
+ {130e-9+tgf-1.3e-9+0.35e-9} 0 {180e-9+tgf-0.9e-9-0.05e-9} 0 {180e-9+tgf-0.9e-9+0.05e-9} 1 {180e-9+tgf-0.9e-9+0.25e-9} 1
+ {180e-9+tgf-0.9e-9+0.35e-9} 0 {230e-9+tgf-0.5e-9-0.05e-9} 0 {230e-9+tgf-0.5e-9+0.05e-9} 1 {230e-9+tgf-0.5e-9+0.25e-9} 1
+ {230e-9+tgf-0.5e-9+0.35e-9} 0 {280e-9+tgf-0.1e-9-0.05e-9} 0 {280e-9+tgf-0.1e-9+0.05e-9} 1 {280e-9+tgf-0.1e-9+0.25e-9} 1
+ {280e-9+tgf-0.1e-9+0.35e-9} 0
+ {380e-9+tarm+(-0.2)*1e-9-0.02e-9} 0 {380e-9+tarm+(-0.2)*1e-9-0.01e-9} 1 {380e-9+tarm+(-0.2)*1e-9+0.01e-9} 1 {380e-9+tarm+(-0.2)*1e-9+0.02e-9} 0
+ {430e-9+tarm+(0.2)*1e-9-0.02e-9} 0 {430e-9+tarm+(0.2)*1e-9-0.01e-9} 1 {430e-9+tarm+(0.2)*1e-9+0.01e-9} 1 {430e-9+tarm+(0.2)*1e-9+0.02e-9} 0
+ )
vph7 ph7 0 pwl(
+ 0 0 {30e-9+tgf-2.5e-9-0.05e-9} 0 {30e-9+tgf-2.5e-9+0.05e-9} 1 {30e-9+tgf-2.5e-9+0.25e-9} 1
+ {30e-9+tgf-2.5e-9+0.35e-9} 0 {80e-9+tgf-1.7e-9-0.05e-9} 0 {80e-9+tgf-1.7e-9+0.05e-9} 1 {80e-9+tgf-1.7e-9+0.25e-9} 1
+ {80e-9+tgf-1.7e-9+0.35e-9} 0 {130e-9+tgf-1.2e-9-0.05e-9} 0 {130e-9+tgf-1.2e-9+0.05e-9} 1 {130e-9+tgf-1.2e-9+0.25e-9} 1
+ {130e-9+tgf-1.2e-9+0.35e-9} 0 {180e-9+tgf-0.8e-9-0.05e-9} 0 {180e-9+tgf-0.8e-9+0.05e-9} 1 {180e-9+tgf-0.8e-9+0.25e-9} 1
+ {180e-9+tgf-0.8e-9+0.35e-9} 0 {230e-9+tgf-0.4e-9-0.05e-9} 0 {230e-9+tgf-0.4e-9+0.05e-9} 1 {230e-9+tgf-0.4e-9+0.25e-9} 1
+ {230e-9+tgf-0.4e-9+0.35e-9} 0 {280e-9+tgf+0.0e-9-0.05e-9} 0 {280e-9+tgf+0.0e-9+0.05e-9} 1 {280e-9+tgf+0.0e-9+0.25e-9} 1
+ {280e-9+tgf+0.0e-9+0.35e-9} 0
+ {380e-9+tarm+(-0.1)*1e-9-0.02e-9} 0 {380e-9+tarm+(-0.1)*1e-9-0.01e-9} 1 {380e-9+tarm+(-0.1)*1e-9+0.01e-9} 1 {380e-9+tarm+(-0.1)*1e-9+0.02e-9} 0
+ {430e-9+tarm+(0.3)*1e-9-0.02e-9} 0 {430e-9+tarm+(0.3)*1e-9-0.01e-9} 1 {430e-9+tarm+(0.3)*1e-9+0.01e-9} 1 {430e-9+tarm+(0.3)*1e-9+0.02e-9} 0
+ )
xspad0 cath0 anode 0 spad
xspad1 cath1 anode 0 spad
xspad2 cath2 anode 0 spad
xspad3 cath3 anode 0 spad
xspad4 cath4 anode ph4 spad
xspad5 cath5 anode ph5 spad
xspad6 cath6 anode ph6 spad
xspad7 cath7 anode ph7 spad

* capacitance probes
* After the last window, 3 uA is drawn from the precharged bitline and 5 uA from pixel 5's reset
* memory. The charge that takes each from vdd to vref sets the memory level that a read shares
* down to vref, which is the read threshold with the column's own bitline.
vmbl xcol.bl blprobe 0
ibl blprobe 0 pwl(0 0 482n 0 482.01n 3u 496n 3u 496.01n 0)
vmmem xcol.xpix5.mem memprobe 0
imem memprobe 0 pwl(0 0 482n 0 482.01n 5u 496n 5u 496.01n 0)

.save v(trig) v(xcol.gate) v(rst_b) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(xcol.xpix4.mem) v(xcol.xpix5.mem) v(xcol.xpix6.mem) v(xcol.xpix7.mem) v(vdd) v(vref)
+ v(xcol.bl) i(vmbl) i(vmmem) v(cath7) v(vddh)

* The first run finds where gate falls at this corner, and the photons are placed from it. Its
* second window is taken, because the first one after the operating point closes about 60 ps later.
.control
tran 50p 105n 0 50p
let half = v(vdd)[0] / 2
set halfv = "$&half"
meas tran t_trig when v(trig)=$halfv rise=2
meas tran t_gate_fall when v(xcol.gate)=$halfv fall=2
let halfh = v(vddh)[0] / 2
set halfhv = "$&halfh"
set trigv = "$&t_trig"
meas tran t_armed when v(cath7)=$halfhv rise=1 td=$trigv
let trig_to_arm = t_armed - t_trig
set armv = "$&trig_to_arm"
print trig_to_arm
alterparam tarm = $armv
let trig_to_fall = t_gate_fall - t_trig
set fallv = "$&trig_to_fall"
print trig_to_fall
alterparam tgf = $fallv
reset
tran 50p 498n 0 50p
set wr_singlescale
set wr_vecnames
wrdata window_end.txt trig xcol.gate rst_b ph4 ph5 ph6 ph7 xcol.xpix4.mem xcol.xpix5.mem xcol.xpix6.mem xcol.xpix7.mem xcol.bl vref vmbl#branch vmmem#branch
let vdd_v = v(vdd)[0]
let vref_v = v(vref)[0]
print vdd_v vref_v
rusage time
.endc

.end
