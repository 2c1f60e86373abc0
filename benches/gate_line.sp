kiln-gate gate line: arming edge at each of the eight pixels, fixed code
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp

.param code=32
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

.save v(trig) v(cath0) v(cath1) v(cath2) v(cath3) v(cath4) v(cath5) v(cath6) v(cath7) v(xcol.gate)
.tran 0.1n 52n

* second window
.meas tran t_trig when v(trig)='vdd/2' rise=1 td=25n
.meas tran t0 when v(cath0)='vddh/2' rise=1 td=25n
.meas tran t1 when v(cath1)='vddh/2' rise=1 td=25n
.meas tran t2 when v(cath2)='vddh/2' rise=1 td=25n
.meas tran t3 when v(cath3)='vddh/2' rise=1 td=25n
.meas tran t4 when v(cath4)='vddh/2' rise=1 td=25n
.meas tran t5 when v(cath5)='vddh/2' rise=1 td=25n
.meas tran t6 when v(cath6)='vddh/2' rise=1 td=25n
.meas tran t7 when v(cath7)='vddh/2' rise=1 td=25n
.meas tran t_gate when v(xcol.gate)='vdd/2' rise=1 td=25n
.meas tran t_mean param='(t0+t1+t2+t3+t4+t5+t6+t7)/8'
.meas tran skew_ps param='1e12*sqrt(((t0-t_mean)^2+(t1-t_mean)^2+(t2-t_mean)^2+(t3-t_mean)^2+(t4-t_mean)^2+(t5-t_mean)^2+(t6-t_mean)^2+(t7-t_mean)^2)/7)'
.meas tran arm7_ns param='(t7-t_trig)*1e9'
.meas tran gate_lead_ps param='(t_gate-max(max(max(t0,t1),max(t2,t3)),max(max(t4,t5),max(t6,t7))))*1e12'
.end
