kiln-gate active power: 20 MHz gates, one detection a pixel a microsecond, one read a microsecond
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp
.include $ROOT/build/logic/kiln_logic_cells.sp

* power is averaged over one microsecond in steady exposure: 20 windows, 8 detections, a frame and a read
.param t_from=600n t_to=1600n

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vanode anode 0 -12
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k

* ports through 200 Ohm; clk runs free at the port
vclk clk_s 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_s clk 200
vrst rst_s 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0 14.95n 0 15.05n {vdd})
rrst rst_s rst_n 200
* frame at 520 ns (after the wake-up hold-off), read at 1350 ns, frame again at 1560 ns
vframe frame_s 0 pwl(0 0 519.95n 0 520.05n {vdd} 539.95n {vdd} 540.05n 0 1559.95n 0 1560.05n {vdd} 1579.95n {vdd} 1580.05n 0)
rframe frame_s frame 200
vread read_s 0 pwl(0 0 1349.95n 0 1350.05n {vdd} 1359.95n {vdd} 1360.05n 0)
rread read_s read 200
vcal cal 0 0
vpd pd 0 0
vtrig trig_s 0 pulse(0 {vdd} 50n 0.1n 0.1n 5n 50n)
rtrig trig_s trig 200
vref ref_s 0 pulse(0 {vdd} 55n 0.1n 0.1n 5n 50n)
rref ref_s ref 200

xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 hit samp win vdd vddh 0 kiln_column
xlogic clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vdd 0 kiln_logic
xw_dout dout 0 cparasitic c=10f
xw_dvalid dvalid 0 cparasitic c=10f
xw_busy busy 0 cparasitic c=10f
xw_err cal_err 0 cparasitic c=10f

* one detection a pixel in the measured microsecond, 8 ns into every second window from 650 ns
vph0 ph0 0 pwl(0 0 657.9n 0 658n 1 658.2n 1 658.3n 0)
vph1 ph1 0 pwl(0 0 757.9n 0 758n 1 758.2n 1 758.3n 0)
vph2 ph2 0 pwl(0 0 857.9n 0 858n 1 858.2n 1 858.3n 0)
vph3 ph3 0 pwl(0 0 957.9n 0 958n 1 958.2n 1 958.3n 0)
vph4 ph4 0 pwl(0 0 1057.9n 0 1058n 1 1058.2n 1 1058.3n 0)
vph5 ph5 0 pwl(0 0 1157.9n 0 1158n 1 1158.2n 1 1158.3n 0)
vph6 ph6 0 pwl(0 0 1257.9n 0 1258n 1 1258.2n 1 1258.3n 0)
vph7 ph7 0 pwl(0 0 1307.9n 0 1308n 1 1308.2n 1 1308.3n 0)
xspad0 cath0 anode ph0 spad
xspad1 cath1 anode ph1 spad
xspad2 cath2 anode ph2 spad
xspad3 cath3 anode ph3 spad
xspad4 cath4 anode ph4 spad
xspad5 cath5 anode ph5 spad
xspad6 cath6 anode ph6 spad
xspad7 cath7 anode ph7 spad

.save i(vdd) i(vddh) v(dvalid) v(xcol.gate)
.tran 2n 1600n

.meas tran i_vdd avg i(vdd) from={t_from} to={t_to}
.meas tran i_vddh avg i(vddh) from={t_from} to={t_to}
.meas tran p_vdd_uw param='-i_vdd*vdd*1e6'
.meas tran p_vddh_uw param='-i_vddh*vddh*1e6'
.meas tran power_uw param='p_vdd_uw+p_vddh_uw'
.end
