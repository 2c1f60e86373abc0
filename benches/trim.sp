kiln-gate trim: search co-simulated with the column, then the gate delay at the searched code
.include ../cells/kiln_column.sp
.include spad.sp
.include iref_source.sp
.include logic_cosim.sp

* trig-to-clk phase in ns; the search must land the same at any phase
.param phase=0

* The logic holds busy for up to 500 ns after reset and drops a request raised meanwhile,
* so cal comes at 550 ns.
.param t_cal=550n t_frame=2200n t_measure=2300n t_read=2330n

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
vframe frame_s 0 pwl(0 0 {t_frame-0.05n} 0 {t_frame+0.05n} {vdd} {t_frame+19.95n} {vdd} {t_frame+20.05n} 0)
rframe frame_s frame 200
vread read_s 0 pwl(0 0 {t_read-0.05n} 0 {t_read+0.05n} {vdd} {t_read+19.95n} {vdd} {t_read+20.05n} 0)
rread read_s read 200
vpd pd 0 0
* trig and ref in two bursts, one through the search and one into the measured window, since
* a trigger costs the column a few hundred Newton iterations; busy fell at 2.08 us after the
* search in every corner, sample and phase tried
vtrig_search trig_s trig_measure pulse(0 {vdd} {t_cal} 0.1n 0.1n 5n 50n 33)
vtrig_measure trig_measure 0 pulse(0 {vdd} {t_frame} 0.1n 0.1n 5n 50n 3)
rtrig trig_s trig 200
vref_search ref_s ref_measure pulse(0 {vdd} {t_cal+5n} 0.1n 0.1n 5n 50n 33)
vref_measure ref_measure 0 pulse(0 {vdd} {t_frame+5n} 0.1n 0.1n 5n 50n 3)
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

* The measured window's photons, read back through dout. Between arming and gate rising (5.2,
* 5.45 and 5.6 ns after trig) on drawn pixels 0 to 2 and schematic pixels 4 to 6, and 1 ns before
* the window's nominal end (14 ns) on pixel 3: all stored. Pixel 7 sees a 40 ps photon at 4.6 ns,
* before it is armed, and one 1 ns after gate falls: neither is stored. A longer photon at 4.6 ns
* overlapped the arming ramp at ss_cold and fired the SPAD as it armed, which is a hit.
vph0 ph0 0 pwl(0 0 {t_measure+5.2n} 0 {t_measure+5.3n} 1 {t_measure+5.5n} 1 {t_measure+5.6n} 0)
vph1 ph1 0 pwl(0 0 {t_measure+5.45n} 0 {t_measure+5.55n} 1 {t_measure+5.75n} 1 {t_measure+5.85n} 0)
vph2 ph2 0 pwl(0 0 {t_measure+5.6n} 0 {t_measure+5.7n} 1 {t_measure+5.9n} 1 {t_measure+6.0n} 0)
vph3 ph3 0 pwl(0 0 {t_measure+14n} 0 {t_measure+14.1n} 1 {t_measure+14.3n} 1 {t_measure+14.4n} 0)
vph4 ph4 0 pwl(0 0 {t_measure+5.2n} 0 {t_measure+5.3n} 1 {t_measure+5.5n} 1 {t_measure+5.6n} 0)
vph5 ph5 0 pwl(0 0 {t_measure+5.45n} 0 {t_measure+5.55n} 1 {t_measure+5.75n} 1 {t_measure+5.85n} 0)
vph6 ph6 0 pwl(0 0 {t_measure+5.6n} 0 {t_measure+5.7n} 1 {t_measure+5.9n} 1 {t_measure+6.0n} 0)
* Pixel 7's late photon follows gate itself: gate delayed by 1 and 1.2 ns through ideal lines
* gives a 200 ps pulse 1 ns after gate falls, let through in the measured window alone.
bgate gs 0 v = v(xcol.gate) / {vdd}
tgate1 gs 0 gd1 0 z0=50 td=1n
rgate1 gd1 0 50
tgate2 gs 0 gd2 0 z0=50 td=1.2n
rgate2 gd2 0 50
vlate late 0 pwl(0 0 {t_measure+8n} 0 {t_measure+8.1n} 1 {t_measure+30n} 1 {t_measure+30.1n} 0)
vph7a ph7a 0 pwl(0 0 {t_measure+4.58n} 0 {t_measure+4.59n} 1 {t_measure+4.61n} 1 {t_measure+4.62n} 0)
bph7 ph7 0 v = v(ph7a) + v(late) * (1 - v(gd1)) * v(gd2)
xspad0 cath0 anode ph0 spad
xspad1 cath1 anode ph1 spad
xspad2 cath2 anode ph2 spad
xspad3 cath3 anode ph3 spad
xspad4 cath4 anode ph4 spad
xspad5 cath5 anode ph5 spad
xspad6 cath6 anode ph6 spad
xspad7 cath7 anode ph7 spad

.save v(vdd) v(vddh) v(trig) v(ref) v(frame) v(cath0) v(cath1) v(cath2) v(cath3) v(cath4) v(cath5) v(cath6)
+ v(cath7) v(xcol.gate) v(xcol.xpix4.mem) v(xcol.xpix5.mem) v(xcol.xpix6.mem) v(xcol.xpix7.mem)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(busy) v(cal_err) v(cal) v(samp) v(xcol.rep)
+ v(dout) v(dvalid) v(sae) v(xcol.bl) v(vref)

* The analysis and the measures are started here and not by .tran and .meas lines, because in
* batch mode ngspice would run a .tran line a second time after the control block, and the
* co-simulated logic cannot be started twice.
* The largest step is set by accuracy. The arming edge of a window moved by up to 0.12 ns
* between a 1 ns and a 0.25 ns step, and by up to 40 ps between 0.5 and 0.25 ns (wake bench,
* sf_cold), because the ramps' small nodes leave the truncation error to the largest step.
* The edges of this deck are its figures, so it takes a tenth of the configuration's charge
* tolerance: at 1e-15 C an arming edge sat 10 ps from a run at half the step and 1e-17 C, at
* 1e-16 C under 1 ps (gate_step bench, tt, schematic, 2026-12-21).
.options chgtol=1e-16
.control
tran 2n 2560n 0 0.5n

* every time point of the search, for the trial count
set wr_singlescale
set wr_vecnames
wrdata trim.txt cal busy code0 code1 code2 code3 code4 code5 samp xcol.rep

* the read after the measured window
let bl = v(xcol.bl)
let gate = v(xcol.gate)
wrdata read.txt dout dvalid sae bl vref gate

let half = v(vdd)[0] / 2
let halfh = v(vddh)[0] / 2
set halfv = "$&half"
set halfhv = "$&halfh"

* searched code, read when the frame starts
meas tran t_frame when v(frame)=$halfv rise=1
set framev = "$&t_frame"
meas tran b0 find v(code0) at=$framev
meas tran b1 find v(code1) at=$framev
meas tran b2 find v(code2) at=$framev
meas tran b3 find v(code3) at=$framev
meas tran b4 find v(code4) at=$framev
meas tran b5 find v(code5) at=$framev
meas tran busy_end find v(busy) at=$framev
meas tran cal_err_flag find v(cal_err) at=$framev
let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
let code_above_0 = code
let code_below_63 = 63 - code

* the first window after the frame starts, once the memories are reset
let measured = t_frame + 95e-9
set measuredv = "$&measured"
meas tran t_trig when v(trig)=$halfv rise=1 td=$measuredv
meas tran t_ref when v(ref)=$halfv rise=1 td=$measuredv
meas tran t0 when v(cath0)=$halfhv rise=1 td=$measuredv
meas tran t1 when v(cath1)=$halfhv rise=1 td=$measuredv
meas tran t2 when v(cath2)=$halfhv rise=1 td=$measuredv
meas tran t3 when v(cath3)=$halfhv rise=1 td=$measuredv
meas tran t4 when v(cath4)=$halfhv rise=1 td=$measuredv
meas tran t5 when v(cath5)=$halfhv rise=1 td=$measuredv
meas tran t6 when v(cath6)=$halfhv rise=1 td=$measuredv
meas tran t7 when v(cath7)=$halfhv rise=1 td=$measuredv
meas tran t_gate when v(xcol.gate)=$halfv rise=1 td=$measuredv
meas tran t_gate_fall when v(xcol.gate)=$halfv fall=1 td=$measuredv
let read_at = t_trig + 40e-9
set readv = "$&read_at"
meas tran mem4 find v(xcol.xpix4.mem) at=$readv
meas tran mem5 find v(xcol.xpix5.mem) at=$readv
meas tran mem6 find v(xcol.xpix6.mem) at=$readv
meas tran mem7 find v(xcol.xpix7.mem) at=$readv

let ref_lag_ns = (t_ref - t_trig) * 1e9
let gate_delay_ns = (t7 - t_trig) * 1e9
let window_ns = (t_gate_fall - t_gate) * 1e9
let early_photons_lost = (mem4 gt half) + (mem5 gt half) + (mem6 gt half) + (mem7 lt half)
let armed = vector(8)
let armed[0] = t0
let armed[1] = t1
let armed[2] = t2
let armed[3] = t3
let armed[4] = t4
let armed[5] = t5
let armed[6] = t6
let armed[7] = t7
let arm_lead_ps = (t_gate - vecmax(armed)) * 1e12
print code code_above_0 code_below_63 busy_end cal_err_flag ref_lag_ns gate_delay_ns window_ns
print early_photons_lost arm_lead_ps
rusage time
.endc

.end
