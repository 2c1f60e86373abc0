* kiln_logic: kiln_control run by Icarus inside ngspice, with kit buffers on every output

* kit cells for the output buffers; a deck that uses this file must not include them again
.include $ROOT/build/logic/sg13g2_stdcell.spice

.subckt kiln_logic clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vdd vss
.model kiln_clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aclk [clk] [d_clk] kiln_clock_in
xload_clk clk vss cparasitic c=2f
xcore d_clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vdd vss kiln_logic_core
.ends kiln_logic

* The core takes clk as a digital event stream. Long column decks drive it from a digital
* clock, because an analog clock edge costs the whole column about fifteen time points.
.subckt kiln_logic_core d_clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vdd vss

* XSPICE bridges default to 1 ns of delay; these are set near a gate's own
.model kiln_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model kiln_logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* The RTL answers 100 ps after its inputs, about a kit flop's clock-to-output. d_cosim cuts
* a step back to 33 ps after an output that came more than this delay before the step's end;
* with 10 ps such a cut stopped a column run with a 1e-21 s timestep.
.model kiln_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kiln_control.vvp"] delay=100p

* input pins, each loaded like a cell input
ain [rst_n cal read frame pd ref samp hit win]
+ [d_rst_n d_cal d_read d_frame d_pd d_ref d_samp d_hit d_win] kiln_logic_in
xload_rst_n rst_n vss cparasitic c=2f
xload_cal cal vss cparasitic c=2f
xload_read read vss cparasitic c=2f
xload_frame frame vss cparasitic c=2f
xload_pd pd vss cparasitic c=2f
xload_ref ref vss cparasitic c=2f
xload_samp samp vss cparasitic c=2f
xload_hit hit vss cparasitic c=2f
xload_win win vss cparasitic c=2f

* Icarus sees the inputs and outputs in port order, vectors MSB first
artl [d_clk d_rst_n d_cal d_read d_frame d_pd d_ref d_samp d_hit d_win]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_rst_b d_pre_b d_rsel7 d_rsel6
+ d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_sae d_dout d_dvalid d_busy d_cal_err] kiln_logic_rtl

* output drivers
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_rst_b d_pre_b d_rsel7 d_rsel6
+ d_rsel5 d_rsel4 d_rsel3 d_rsel2 d_rsel1 d_rsel0 d_sae d_dout d_dvalid d_busy d_cal_err]
+ [a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_en a_rst_b a_pre_b a_rsel7 a_rsel6
+ a_rsel5 a_rsel4 a_rsel3 a_rsel2 a_rsel1 a_rsel0 a_sae a_dout a_dvalid a_busy a_cal_err] kiln_logic_out
xbuf_code0 code0 a_code0 vdd vss sg13g2_buf_1
xbuf_code1 code1 a_code1 vdd vss sg13g2_buf_1
xbuf_code2 code2 a_code2 vdd vss sg13g2_buf_1
xbuf_code3 code3 a_code3 vdd vss sg13g2_buf_1
xbuf_code4 code4 a_code4 vdd vss sg13g2_buf_1
xbuf_code5 code5 a_code5 vdd vss sg13g2_buf_1
xbuf_en en a_en vdd vss sg13g2_buf_1
xbuf_rst_b rst_b a_rst_b vdd vss sg13g2_buf_1
xbuf_pre_b pre_b a_pre_b vdd vss sg13g2_buf_1
xbuf_rsel0 rsel0 a_rsel0 vdd vss sg13g2_buf_1
xbuf_rsel1 rsel1 a_rsel1 vdd vss sg13g2_buf_1
xbuf_rsel2 rsel2 a_rsel2 vdd vss sg13g2_buf_1
xbuf_rsel3 rsel3 a_rsel3 vdd vss sg13g2_buf_1
xbuf_rsel4 rsel4 a_rsel4 vdd vss sg13g2_buf_1
xbuf_rsel5 rsel5 a_rsel5 vdd vss sg13g2_buf_1
xbuf_rsel6 rsel6 a_rsel6 vdd vss sg13g2_buf_1
xbuf_rsel7 rsel7 a_rsel7 vdd vss sg13g2_buf_1
xbuf_sae sae a_sae vdd vss sg13g2_buf_1
xbuf_dout dout a_dout vdd vss sg13g2_buf_1
xbuf_dvalid dvalid a_dvalid vdd vss sg13g2_buf_1
xbuf_busy busy a_busy vdd vss sg13g2_buf_1
xbuf_cal_err cal_err a_cal_err vdd vss sg13g2_buf_1

.ends kiln_logic_core
