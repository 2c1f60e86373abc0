kiln-gate gate step: the arming edge at pixel 7 at the decks' step and tolerance, and at finer ones
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp

.param code=14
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
vrstb rst_b_s 0 {vdd}
rrstb rst_b_s rst_b 1k
vpre pre_b 0 {vdd}
vsae sae 0 0
vsel rsel 0 0
vtrig trig_s 0 pulse(0 {vdd} 30n 0.1n 0.1n 5n 50n)
xtrig trig trig_s vdd 0 sg13g2_buf_1
vref ref 0 0

xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel rsel rsel rsel rsel rsel rsel rsel hit samp win vdd vddh 0 kiln_column
xw_samp samp 0 cparasitic c=5f
xw_win win 0 cparasitic c=5f
xw_hit hit 0 cparasitic c=5f

xspad0 cath0 anode 0 spad
xspad1 cath1 anode 0 spad
xspad2 cath2 anode 0 spad
xspad3 cath3 anode 0 spad
xspad4 cath4 anode 0 spad
xspad5 cath5 anode 0 spad
xspad6 cath6 anode 0 spad
xspad7 cath7 anode 0 spad

.save v(trig) v(cath7) v(vdd) v(vddh)

* The trim, wake and admission decks step at most 0.5 ns with a charge tolerance of 1e-16 C. The
* window at 30 ns is measured with those and again at half the step and a tenth of the charge
* tolerance, and the difference is the resolution of their edge figures. With ngspice's own
* 1e-14 C the step check saw no node of the column, and halving the step alone moved this edge
* by 3 ps while the tolerance moved it by 25 ps; at 1e-15 C it sat 10 ps from the finer run
* (tt, code 14, 2026-12-21).
.options chgtol=1e-16
.control
tran 0.1n 52n 0 0.5n
let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
set halfv = "$&half"
set halfhv = "$&halfh"
meas tran t_trig when v(trig)=$halfv rise=1 td=25n
meas tran t7 when v(cath7)=$halfhv rise=1 td=25n
let delay = (t7 - t_trig) * 1e9
set coarse = "$&delay"
reset
option chgtol=1e-17
tran 0.1n 52n 0 0.25n
meas tran t_trig when v(trig)=$halfv rise=1 td=25n
meas tran t7 when v(cath7)=$halfhv rise=1 td=25n
let delay_half_step_ns = (t7 - t_trig) * 1e9
let delay_ns = $coarse
let step_error_ps = abs(delay_ns - delay_half_step_ns) * 1e3
print delay_ns delay_half_step_ns step_error_ps
.endc
.end
