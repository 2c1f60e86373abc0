kiln-gate power switch: both logic parts on their rails, one exit from a collapsed vdd_sw and one entry with clk stopped
.include ../cells/kiln_power_switch.sp
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/build/logic/kiln_logic_ao.sp
.include $ROOT/build/logic/kiln_logic_sw.sp

* The bench powers up in reset with pd high and vdd_sw at 0 V, as after a long power-down. pd falls
* at 60 ns and the parts wake up. At 160 ns pd rises in the same cycle as clk stops low.
.param t_exit=60n t_entry=160n t_end=240n

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* ports through 200 Ohm; clk runs from 30 ns until the entry, gated by a kit AND on the host side
vclkf clkf_s 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclkf clkf_s clkf 200
vclken clken_s 0 pwl(0 0 29.95n 0 30.05n {vdd} {t_entry-0.05n} {vdd} {t_entry+0.05n} 0)
rclken clken_s clken 200
xclk clk clkf clken vdd 0 sg13g2_and2_1
vrst rst_s 0 pwl(0 0 19.95n 0 20.05n {vdd})
rrst rst_s rst_n 200
vpd pd_s 0 pwl(0 {vdd} {t_exit-0.05n} {vdd} {t_exit+0.05n} 0 {t_entry-0.05n} 0 {t_entry+0.05n} {vdd})
rpd pd_s pd 200
vlow low_s 0 0
rlow low_s low 200

xao clk rst_n pd search t0 t1 t2 t3 t4 t5 load eload
+ s_en s_frame_reset s_precharge s_rsel0 s_rsel1 s_rsel2 s_rsel3 s_rsel4 s_rsel5 s_rsel6 s_rsel7 s_sae s_dout s_dvalid s_ready
+ sleep sw_rst_n code0 code1 code2 code3 code4 code5 en rst_b pre_b
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vdd 0 kiln_logic_ao
xsw clk sw_rst_n low low low low low low low search t0 t1 t2 t3 t4 t5 load eload
+ s_en s_frame_reset s_precharge s_rsel0 s_rsel1 s_rsel2 s_rsel3 s_rsel4 s_rsel5 s_rsel6 s_rsel7 s_sae s_dout s_dvalid s_ready
+ vdd_sw 0 kiln_logic_sw
xhs sleep vdd_sw vdd vddh 0 kiln_power_switch

* output loads: the column's inputs and wires
xl_code0 code0 0 cparasitic c=10f
xl_code1 code1 0 cparasitic c=10f
xl_code2 code2 0 cparasitic c=10f
xl_code3 code3 0 cparasitic c=10f
xl_code4 code4 0 cparasitic c=10f
xl_code5 code5 0 cparasitic c=10f
xl_en en 0 cparasitic c=10f
xl_rst_b rst_b 0 cparasitic c=20f
xl_pre_b pre_b 0 cparasitic c=10f
xl_sae sae 0 cparasitic c=10f
xl_busy busy 0 cparasitic c=10f
xl_err cal_err 0 cparasitic c=10f

* With steps of up to 1 ns the run stops with 'timestep too small' while vdd_sw ramps through the
* switched part's thresholds, at ss_cold and with an ideal capacitor in place of the MIM as well.
* A largest step of 0.2 ns carries it through in half the time that a tighter reltol took.

.ic v(vdd_sw)=0
.save v(vdd_sw) v(sleep) v(sw_rst_n) v(xhs.gate) v(busy) v(en) v(clk) v(pd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cal_err)
.tran 1n {t_end} 0 0.2n

* exit: the header closes on the first clock, the switched part leaves reset six clocks later
.meas tran t_header when v(sleep)={vdd/2} fall=1
.meas tran t_settled when v(vdd_sw)={0.97*vdd} rise=1
.meas tran t_release when v(sw_rst_n)={vdd/2} rise=1
.meas tran settle_ns param='(t_settled-t_header)*1e9'
.meas tran reset_ns param='(t_release-t_header)*1e9'
.meas tran settle_margin_ns param='reset_ns-settle_ns'

* edge droop: vdd less the lowest vdd_sw within 4 ns after each rising clock edge between the
* release and the entry, while the switched part runs. An edge before the release counts 10 V,
* so it never sets the lowest.
.meas tran sw_min_75 min v(vdd_sw) from=75n to=79n
.meas tran sw_min_85 min v(vdd_sw) from=85n to=89n
.meas tran sw_min_95 min v(vdd_sw) from=95n to=99n
.meas tran sw_min_105 min v(vdd_sw) from=105n to=109n
.meas tran sw_min_115 min v(vdd_sw) from=115n to=119n
.meas tran sw_min_125 min v(vdd_sw) from=125n to=129n
.meas tran sw_min_135 min v(vdd_sw) from=135n to=139n
.meas tran sw_min_145 min v(vdd_sw) from=145n to=149n
.meas tran sw_min_155 min v(vdd_sw) from=155n to=159n
.meas tran sw_run_75 param='sw_min_75+10*(75n<t_release)'
.meas tran sw_run_85 param='sw_min_85+10*(85n<t_release)'
.meas tran sw_run_95 param='sw_min_95+10*(95n<t_release)'
.meas tran sw_run_105 param='sw_min_105+10*(105n<t_release)'
.meas tran sw_run_115 param='sw_min_115+10*(115n<t_release)'
.meas tran sw_run_125 param='sw_min_125+10*(125n<t_release)'
.meas tran sw_run_135 param='sw_min_135+10*(135n<t_release)'
.meas tran sw_run_145 param='sw_min_145+10*(145n<t_release)'
.meas tran sw_run_155 param='sw_min_155+10*(155n<t_release)'
.meas tran sw_lowest_v param='min(min(min(min(min(min(min(min(sw_run_75,sw_run_85),sw_run_95),sw_run_105),sw_run_115),sw_run_125),sw_run_135),sw_run_145),sw_run_155)'
.meas tran edge_droop_mv param='(vdd-sw_lowest_v)*1e3'
.meas tran edges_running param='(75n>t_release)+(85n>t_release)+(95n>t_release)+(105n>t_release)+(115n>t_release)+(125n>t_release)+(135n>t_release)+(145n>t_release)+(155n>t_release)'

* entry: isolation (the switched part's reset, which also gates its outputs) before the header's
* gate leaves 0 V
.meas tran t_isolated when v(sw_rst_n)={vdd/2} fall=1
.meas tran t_gate_off when v(xhs.gate)={vddh/2} rise=1
.meas tran isolation_lead_ns param='(t_gate_off-t_isolated)*1e9'
.meas tran gate_off_v find v(xhs.gate) at={t_end}

* code and cal_err in power-down before the exit, after the exit, and after the entry
.meas tran a0 find v(code0) at={t_exit-5n}
.meas tran a1 find v(code1) at={t_exit-5n}
.meas tran a2 find v(code2) at={t_exit-5n}
.meas tran a3 find v(code3) at={t_exit-5n}
.meas tran a4 find v(code4) at={t_exit-5n}
.meas tran a5 find v(code5) at={t_exit-5n}
.meas tran ae find v(cal_err) at={t_exit-5n}
.meas tran b0 find v(code0) at={t_entry-5n}
.meas tran b1 find v(code1) at={t_entry-5n}
.meas tran b2 find v(code2) at={t_entry-5n}
.meas tran b3 find v(code3) at={t_entry-5n}
.meas tran b4 find v(code4) at={t_entry-5n}
.meas tran b5 find v(code5) at={t_entry-5n}
.meas tran be find v(cal_err) at={t_entry-5n}
.meas tran c0 find v(code0) at={t_end}
.meas tran c1 find v(code1) at={t_end}
.meas tran c2 find v(code2) at={t_end}
.meas tran c3 find v(code3) at={t_end}
.meas tran c4 find v(code4) at={t_end}
.meas tran c5 find v(code5) at={t_end}
.meas tran ce find v(cal_err) at={t_end}
.meas tran code_before param='(a0>vdd/2)+2*(a1>vdd/2)+4*(a2>vdd/2)+8*(a3>vdd/2)+16*(a4>vdd/2)+32*(a5>vdd/2)'
.meas tran code_after param='(c0>vdd/2)+2*(c1>vdd/2)+4*(c2>vdd/2)+8*(c3>vdd/2)+16*(c4>vdd/2)+32*(c5>vdd/2)'
.meas tran cal_err_before param='ae>vdd/2'
.meas tran cal_err_after param='ce>vdd/2'
.meas tran changed_bits param='((a0>vdd/2)!=(b0>vdd/2))+((a1>vdd/2)!=(b1>vdd/2))+((a2>vdd/2)!=(b2>vdd/2))
+ +((a3>vdd/2)!=(b3>vdd/2))+((a4>vdd/2)!=(b4>vdd/2))+((a5>vdd/2)!=(b5>vdd/2))+((ae>vdd/2)!=(be>vdd/2))
+ +((b0>vdd/2)!=(c0>vdd/2))+((b1>vdd/2)!=(c1>vdd/2))+((b2>vdd/2)!=(c2>vdd/2))
+ +((b3>vdd/2)!=(c3>vdd/2))+((b4>vdd/2)!=(c4>vdd/2))+((b5>vdd/2)!=(c5>vdd/2))+((be>vdd/2)!=(ce>vdd/2))'
.end
