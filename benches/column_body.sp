* column_body: the column bench's circuit, logic, SPADs and outputs; a deck adds its stimulus
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp
.include logic_cosim.sp

* supplies and bench references
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vanode anode 0 -12
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k
xw_vref vref 0 cparasitic c=20f

* ports driven through 200 Ohm
* clk 100 MHz as a digital event stream into the co-simulated logic, rising 1.3 ns after the
* bench's 10 ns grid (plus phase), so no clock event lands on a source's corner
vclkctl clkctl 0 1
aclk clkctl d_clk clock100
.model clock100 d_osc(cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=133.2 rise_delay=10p fall_delay=10p)
rrst rst_n_s rst_n 200
rframe frame_s frame 200
rread read_s read 200
vcal cal 0 0
vpd pd 0 0
* trig is the OR of the regular train and the early second trigger, by a kit gate
xtrig trig trig_s trig2_s vdd 0 sg13g2_or2_1
rref ref_s ref 200

* column and logic
xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 hit samp win vdd vddh 0 kiln_column
xlogic d_clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vdd 0 kiln_logic_core
xw_dout dout 0 cparasitic c=10f
xw_dvalid dvalid 0 cparasitic c=10f
xw_busy busy 0 cparasitic c=10f
xw_err cal_err 0 cparasitic c=10f

* SPADs, fired by the photon lists
xspad0 cath0 anode ph0 spad
xspad1 cath1 anode ph1 spad
xspad2 cath2 anode ph2 spad
xspad3 cath3 anode ph3 spad
xspad4 cath4 anode ph4 spad
xspad5 cath5 anode ph5 spad
xspad6 cath6 anode ph6 spad
xspad7 cath7 anode ph7 spad

.control
save dout dvalid sae xcol.bl vref xcol.gate
run
let bl = v(xcol.bl)
let gate = v(xcol.gate)
set wr_singlescale
set wr_vecnames
wrdata column.txt dout dvalid sae bl vref gate
rusage time
.endc
