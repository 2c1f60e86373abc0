* dac: supply current of the gate generator at every trim code, and its worst step

.include ../cells/kiln_gate_gen.sp

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
virs vdda 0 {vdd}
iref vdda irefs 10u
rirs vdda irefs 10meg
rir irefs iref 1k

* code sweep: the six bits are decoded from one swept source, a stimulus only
vcode code 0 0
bt0 t0s 0 v={vdd}*(floor((v(code)+0.25)/1)-2*floor((v(code)+0.25)/2))
bt1 t1s 0 v={vdd}*(floor((v(code)+0.25)/2)-2*floor((v(code)+0.25)/4))
bt2 t2s 0 v={vdd}*(floor((v(code)+0.25)/4)-2*floor((v(code)+0.25)/8))
bt3 t3s 0 v={vdd}*(floor((v(code)+0.25)/8)-2*floor((v(code)+0.25)/16))
bt4 t4s 0 v={vdd}*(floor((v(code)+0.25)/16)-2*floor((v(code)+0.25)/32))
bt5 t5s 0 v={vdd}*(floor((v(code)+0.25)/32)-2*floor((v(code)+0.25)/64))
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k

* held in reset, so the window latch has one operating point at every code
vtrig trig 0 0
ven en 0 {vdd}
vpd pd 0 0
vrst rst_n 0 0

xgen trig en t0 t1 t2 t3 t4 t5 pd rst_n iref arm_hb off_h vq gate vcas win vdd vddh 0 kiln_gate_gen
cla arm_hb 0 50f
clo off_h 0 50f
clv vq 0 50f
clg gate 0 30f

* Only the DAC output changes with the code, and it comes out of vdd, so every code step shows
* up in the supply current.
.control
dc vcode 0 63 1
let isup = -i(vdd)
let steps = isup[1,63] - isup[0,62]
let lsb = (isup[63] - isup[0]) / 63
let step_lsb = steps / lsb
let worst_step_lsb = vecmax(abs(step_lsb - 1))
let supply_lsb_na = lsb * 1e9
let span_ratio = (isup[63] - isup[0]) / (isup[32] - isup[0]) * 32 / 63
let i15_16_lsb = step_lsb[15]
let i31_32_lsb = step_lsb[31]
let i47_48_lsb = step_lsb[47]
print worst_step_lsb supply_lsb_na i15_16_lsb i31_32_lsb i47_48_lsb
.endc

.end
