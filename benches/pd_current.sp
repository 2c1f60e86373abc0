kiln-gate power-down current: power-up straight into power-down, then an entry from operation with clk stopped
.include ../cells/kiln_column.sp
.include ../cells/kiln_power_switch.sp
.include spad.sp
.include iref_source.sp
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/build/logic/kiln_logic_ao.sp
.include $ROOT/build/logic/kiln_logic_sw.sp

* Case 1: the bench powers up with the window latch set and the lines in the bad state (vq high
* with the clamp on), pd high and rst_n never asserted, so only pd brings the column and the
* logic to their power-down state, with clk held low and vdd_sw at 0 V.
* Case 2: clk starts at 500 ns and pd falls at 510 ns. Once the switched part is out of reset and
* runs its hold-off, pd rises at 600 ns in the same cycle as clk stops low.
.param t_wake=510n t_entry=600n t_end=1000n

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* the always-on part on a source of its own, at the same level, so its share can be printed
vddl vddl 0 {vdd}
.ic v(xcol.xgen.q)={vdd} v(xcol.xgen.qb)=0 v(xcol.vq)={vddh} v(xcol.off_h)={vddh} v(xcol.arm_hb)={vddh}
.ic v(vdd_sw)=0
vanode anode 0 -12

* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k
* vref's wire, as in the column bench; without it the run at ff_hot stopped 9 ns after the wake
xw_vref vref 0 cparasitic c=20f

* ports through 200 Ohm; the host's clock is gated by a kit AND
vclkf clkf_s 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclkf clkf_s clkf 200
vclken clken_s 0 pwl(0 0 499.95n 0 500.05n {vdd} {t_entry-0.05n} {vdd} {t_entry+0.05n} 0)
rclken clken_s clken 200
xclk clk clkf clken vddb 0 sg13g2_and2_1
vpd pd_s 0 pwl(0 {vdd} {t_wake-0.05n} {vdd} {t_wake+0.05n} 0 {t_entry-0.05n} 0 {t_entry+0.05n} {vdd})
rpd pd_s pd 200
vrst rst_s 0 {vdd}
rrst rst_s rst_n 200
vlow low_s 0 0
rlow low_s low 200
vtrig trig 0 0
vref ref 0 0

xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 hit samp win vdd vddh 0 kiln_column
xao clk rst_n pd search t0 t1 t2 t3 t4 t5 load eload
+ s_en s_frame_reset s_precharge s_rsel0 s_rsel1 s_rsel2 s_rsel3 s_rsel4 s_rsel5 s_rsel6 s_rsel7 s_sae s_dout s_dvalid s_ready
+ sleep sw_rst_n code0 code1 code2 code3 code4 code5 en rst_b pre_b
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vddl 0 kiln_logic_ao
xsw clk sw_rst_n low low low ref samp hit win search t0 t1 t2 t3 t4 t5 load eload
+ s_en s_frame_reset s_precharge s_rsel0 s_rsel1 s_rsel2 s_rsel3 s_rsel4 s_rsel5 s_rsel6 s_rsel7 s_sae s_dout s_dvalid s_ready
+ vdd_sw 0 kiln_logic_sw
xhs sleep vdd_sw vdd vddh 0 kiln_power_switch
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

* As in the power switch bench, the run stops with 'timestep too small' while vdd_sw ramps through
* the switched part's thresholds unless the step is held short, here at 0.5 ns.

.save i(vdd) i(vddh) i(vddl) v(xcol.vq) v(xcol.off_h) v(xcol.arm_hb) v(xcol.vcas) v(iref)
+ v(vdd_sw) v(sleep) v(sw_rst_n) v(xhs.gate)
.tran 2n {t_end} 0 0.5n

* case 1: settled power-down after power-up
.meas tran i1_vdd avg i(vdd) from=300n to=500n
.meas tran i1_vddh avg i(vddh) from=300n to=500n
.meas tran i1_vddl avg i(vddl) from=300n to=500n
.meas tran current_powerup_ua param='-(i1_vdd+i1_vddh+i1_vddl)*1e6'
.meas tran always_on_powerup_ua param='-i1_vddl*1e6'
.meas tran vq_start_v find v(xcol.vq) at=10p
.meas tran vq_v find v(xcol.vq) at=500n
.meas tran off_h_v find v(xcol.off_h) at=500n
.meas tran arm_hb_v find v(xcol.arm_hb) at=500n
.meas tran vcas_v find v(xcol.vcas) at=500n

* case 2: the exit ran, then the entry with clk stopped
.meas tran t_awake when v(sw_rst_n)={vdd/2} rise=1
.meas tran vdd_sw_awake_v find v(vdd_sw) at={t_entry-1n}
.meas tran i2_vdd avg i(vdd) from={t_entry+200n} to={t_end}
.meas tran i2_vddh avg i(vddh) from={t_entry+200n} to={t_end}
.meas tran i2_vddl avg i(vddl) from={t_entry+200n} to={t_end}
.meas tran current_entry_ua param='-(i2_vdd+i2_vddh+i2_vddl)*1e6'
.meas tran always_on_entry_ua param='-i2_vddl*1e6'
.meas tran header_gate_v find v(xhs.gate) at={t_end}
.meas tran vdd_sw_end_v find v(vdd_sw) at={t_end}

.meas tran current_ua param='max(current_powerup_ua, current_entry_ua)'
.meas tran always_on_ua param='max(always_on_powerup_ua, always_on_entry_ua)'
.end
