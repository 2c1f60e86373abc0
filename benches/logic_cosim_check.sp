kiln_logic co-simulation check: frame, read and trim search through d_cosim
.include logic_cosim.sp

vvdd vdd 0 {vdd}
vvss vss 0 0

* 100 MHz clock and reset
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 20n 0 20.05n {vdd})
rrst rst_src rst_n 1k

* requests: frame at 540 ns, read at 700 ns, cal at 950 ns
vframe frame_src 0 pwl(0 0 540n 0 540.05n {vdd} 555n {vdd} 555.05n 0)
rframe frame_src frame 1k
vread read_src 0 pwl(0 0 700n 0 700.05n {vdd} 715n {vdd} 715.05n 0)
rread read_src read 1k
vcal cal_src 0 pwl(0 0 950n 0 950.05n {vdd} 965n {vdd} 965.05n 0)
rcal cal_src cal 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* column stand-ins: a window every 50 ns, ref 5 ns after its start, the replica always late
vwin win_src 0 pulse(0 {vdd} 3n 50p 50p 15.45n 50n)
rwin win_src win 1k
vref ref_src 0 pulse(0 {vdd} 8n 50p 50p 9.95n 50n)
rref ref_src ref 1k
vsamp samp_src 0 {vdd}
rsamp samp_src samp 1k
* hit alternates every 20 ns, one row to the next, so four of the eight rows read as hits
vhit hit_src 0 pulse(0 {vdd} 0 50p 50p 19.95n 40n)
rhit hit_src hit 1k

xlogic clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err
+ vdd vss kiln_logic

* next stages: the gate generator's trim and enable pins, the pixel row lines
xcl_code0 code0 vss cparasitic c=5f
xcl_code1 code1 vss cparasitic c=5f
xcl_code2 code2 vss cparasitic c=5f
xcl_code3 code3 vss cparasitic c=5f
xcl_code4 code4 vss cparasitic c=5f
xcl_code5 code5 vss cparasitic c=5f
xcl_en en vss cparasitic c=5f
xcl_rst_b rst_b vss cparasitic c=20f
xcl_pre_b pre_b vss cparasitic c=5f
xcl_rsel0 rsel0 vss cparasitic c=10f
xcl_sae sae vss cparasitic c=5f
xcl_dvalid dvalid vss cparasitic c=5f

.save v(dvalid) v(dout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(cal_err) v(busy) v(rst_b) v(rsel0) v(en)
.tran 0.5n 2700n

.control
run
let unit = vdd_now * 10n
meas tran dvalid_area integ v(dvalid) from=700n to=950n
let dout_strobed = v(dout) * v(dvalid) / vdd_now
let rst_b_low = vdd_now - v(rst_b)
meas tran dout_area integ dout_strobed from=700n to=950n
meas tran rst_b_low_area integ rst_b_low from=500n to=700n
let dvalid_pulses = dvalid_area / unit
let dout_ones = dout_area / unit
let frame_reset_clocks = rst_b_low_area / unit
let code_end = 0
let k = 0
foreach bitname code0 code1 code2 code3 code4 code5
  let code_end = code_end + (v($bitname)[length(time)-1] gt vdd_now/2) * 2^k
  let k = k + 1
end
let cal_err_end = v(cal_err)[length(time)-1] gt vdd_now/2
let busy_end = v(busy)[length(time)-1] gt vdd_now/2
echo "dvalid_pulses = $&dvalid_pulses"
echo "dout_ones = $&dout_ones"
echo "frame_reset_clocks = $&frame_reset_clocks"
echo "code_end = $&code_end"
echo "cal_err_end = $&cal_err_end"
echo "busy_end = $&busy_end"
.endc

.csparam vdd_now = {vdd}
.end
