kiln-gate power-down current: from the bad state straight into power-down, logic as library cells
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp
.include $ROOT/build/logic/kiln_logic_cells.sp

* The bench starts with the window latch set and the lines in the bad state (vq high with the
* clamp on), pd high and rst_n never asserted, so only pd can bring the column to its closed
* state. clk is held low at the port, as it is in power-down.
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* the logic on a source of its own, at the same level, so its share can be printed
vddl vddl 0 {vdd}
.ic v(xcol.xgen.q)={vdd} v(xcol.xgen.qb)=0 v(xcol.vq)={vddh} v(xcol.off_h)={vddh} v(xcol.arm_hb)={vddh}
vanode anode 0 -12

* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k

vpd pd_s 0 {vdd}
rpd pd_s pd 200
vrst rst_s 0 {vdd}
rrst rst_s rst_n 200
vclk clk 0 0
vcal cal 0 0
vread read 0 0
vframe frame 0 0
vtrig trig 0 0
vref ref 0 0

xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 hit samp win vdd vddh 0 kiln_column
xlogic clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vddl 0 kiln_logic
xw_dout dout 0 cparasitic c=10f
xw_dvalid dvalid 0 cparasitic c=10f
xw_busy busy 0 cparasitic c=10f
xw_err cal_err 0 cparasitic c=10f

xspad0 cath0 anode 0 spad
xspad1 cath1 anode 0 spad
xspad2 cath2 anode 0 spad
xspad3 cath3 anode 0 spad
xspad4 cath4 anode 0 spad
xspad5 cath5 anode 0 spad
xspad6 cath6 anode 0 spad
xspad7 cath7 anode 0 spad

.save i(vdd) i(vddh) i(vddl) v(xcol.vq) v(xcol.off_h) v(xcol.arm_hb) v(xcol.gate) v(xcol.vcas) v(iref)
.tran 2n 600n

* settled power-down
.meas tran i_vdd avg i(vdd) from=400n to=600n
.meas tran i_vddh avg i(vddh) from=400n to=600n
.meas tran i_vddl avg i(vddl) from=400n to=600n
.meas tran current_ua param='-(i_vdd+i_vddh+i_vddl)*1e6'
.meas tran logic_ua param='-i_vddl*1e6'
.meas tran vddh_ua param='-i_vddh*1e6'
.meas tran vq_start_v find v(xcol.vq) at=10p
.meas tran vq_v find v(xcol.vq) at=600n
.meas tran off_h_v find v(xcol.off_h) at=600n
.meas tran arm_hb_v find v(xcol.arm_hb) at=600n
.meas tran vcas_v find v(xcol.vcas) at=600n
.end
