kiln-gate wake: power-down in a window, then wake-up to a trimmed gate edge
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp
.include logic_cosim.sp

.param phase=0
* The logic holds busy for up to 500 ns after reset or power-down and drops a request raised
* meanwhile, so cal comes at 550 ns and the frame after wake-up 530 ns after pd falls.
.param t_cal=550n t_frame=2200n t_pd=2358n t_wake=2658n t_restart=3188n

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vanode anode 0 -12
* the chip's bias block, its reference branch on a supply of its own
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k

* ports through 200 Ohm; ref is exactly 5.0 ns after trig at the source
* clk 100 MHz as a digital event stream into the co-simulated logic, rising 1.3 ns after the
* bench's 10 ns grid (plus phase), so no clock event lands on a source's corner
vclkctl clkctl 0 1
aclk clkctl d_clk clock100
.model clock100 d_osc(cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase={180-36*(phase+1.3)} rise_delay=10p fall_delay=10p)
* Reset holds the column in its closed state through the operating point, whose latches are
* otherwise free and which then failed at ss_cold, and falls again after time zero, so the
* co-simulated flops on ref see an edge.
vrst rst_s 0 pwl(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0 14.95n 0 15.05n {vdd})
rrst rst_s rst_n 200
vcal cal_s 0 pwl(0 0 {t_cal-0.05n} 0 {t_cal+0.05n} {vdd} {t_cal+19.95n} {vdd} {t_cal+20.05n} 0)
rcal cal_s cal 200
vframe frame_s 0 pwl(0 0 {t_frame-0.05n} 0 {t_frame+0.05n} {vdd} {t_frame+19.95n} {vdd} {t_frame+20.05n} 0
+ {t_restart-0.05n} 0 {t_restart+0.05n} {vdd} {t_restart+19.95n} {vdd} {t_restart+20.05n} 0)
rframe frame_s frame 200
vread read 0 0
* pd rises 8 ns into a window and falls 300 ns later, which ends the exposure
vpd pd_s 0 pwl(0 0 {t_pd-0.05n} 0 {t_pd+0.05n} {vdd} {t_wake-0.05n} {vdd} {t_wake+0.05n} 0)
rpd pd_s pd 200
* trig and ref through the search, then from the frame to the end: in the window that pd
* ends, in power-down, in the hold-off and after it
vtrig_search trig_s trig_late pulse(0 {vdd} {t_cal} 0.1n 0.1n 5n 50n 33)
vtrig_late trig_late 0 pulse(0 {vdd} {t_frame} 0.1n 0.1n 5n 50n 27)
rtrig trig_s trig 200
vref_search ref_s ref_late pulse(0 {vdd} {t_cal+5n} 0.1n 0.1n 5n 50n 33)
vref_late ref_late 0 pulse(0 {vdd} {t_frame+5n} 0.1n 0.1n 5n 50n 27)
rref ref_s ref 200

xcol cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7 trig ref iref vref
+ code0 code1 code2 code3 code4 code5 en pd rst_n rst_b pre_b sae
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 hit samp win vdd vddh 0 kiln_column
xlogic d_clk rst_n cal read frame pd ref samp hit win code0 code1 code2 code3 code4 code5
+ en rst_b pre_b rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 sae dout dvalid busy cal_err vdd 0 kiln_logic_core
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

* Started from the control block alone, so that batch mode runs it once. With a 1 ns largest
* step, one window after the wake-up came 0.12 ns early, which moves the wake-up time by a
* trigger period; with 0.5 ns the windows stay within 40 ps of those at 0.25 ns.
* The edges of this deck are its figures, so it takes a tenth of the configuration's charge
* tolerance: at 1e-15 C an arming edge sat 10 ps from a run at half the step and 1e-17 C, at
* 1e-16 C under 1 ps (gate_step bench, tt, schematic, 2026-12-21).
.options chgtol=1e-16
.control
save trig pd cath7 xcol.gate frame busy
tran 2n 3550n 0 0.5n
let gate = v(xcol.gate)
set wr_singlescale
set wr_vecnames
wrdata wake.txt trig pd cath7 gate frame busy
rusage time
.endc
.end
