* trigger_admission: windows opened by trig edges with en turning near them, fixed code

.param code=32
.include ../cells/kiln_gate_gen.sp
.include ../cells/kiln_pixel.sp
.include ../cells/kiln_replica.sp
.include ../cells/kiln_sampler.sp
.include iref_source.sp
.include trigger_admission_stimulus.sp

* supplies and bias
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source

* controls through 200 Ohm
rtrig trigs trig 200
ren ens en 200
* step grid, feeding nothing
rgrid grids 0 1k
vref refs 0 0
rref refs ref 200
vpd pds 0 0
rpd pds pd 200
vrst rsts 0 pwl(0 0 0.4n 0 0.5n {vdd})
rrst rsts rst_n 200
vb0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xgen trig en t0 t1 t2 t3 t4 t5 pd rst_n iref arm_hb off_h vq gate vcas win vdd vddh 0 kiln_gate_gen
xw_en en 0 cparasitic c=10f
xw_trig trig 0 cparasitic c=10f
xw_win win 0 cparasitic c=5f

* eight pixels, each cathode on a 20 fF junction, memory idle
x0 vq arm_hb off_h vcas gate c0 vdd vddh 0 loaded_pixel
x1 vq arm_hb off_h vcas gate c1 vdd vddh 0 loaded_pixel
x2 vq arm_hb off_h vcas gate c2 vdd vddh 0 loaded_pixel
x3 vq arm_hb off_h vcas gate c3 vdd vddh 0 loaded_pixel
x4 vq arm_hb off_h vcas gate c4 vdd vddh 0 loaded_pixel
x5 vq arm_hb off_h vcas gate c5 vdd vddh 0 loaded_pixel
x6 vq arm_hb off_h vcas gate c6 vdd vddh 0 loaded_pixel
x7 vq arm_hb off_h vcas gate c7 vdd vddh 0 loaded_pixel
.subckt loaded_pixel vq arm_hb off_h vcas gate cath vdd vddh vss
xpix cath vq arm_hb off_h vcas gate vdd vss vdd vdd vddh vss kiln_pixel
cj cath vss 20f
.ends loaded_pixel

* 160 um of each line
xwvq vq 0 cparasitic c=24f
xwarm arm_hb 0 cparasitic c=24f
xwoff off_h 0 cparasitic c=24f
xwvcas vcas 0 cparasitic c=24f
xwgate gate 0 cparasitic c=24f

* replica beyond pixel 7 and its return wire to the sampler
xrep vq arm_hb off_h vcas rep vdd vddh 0 kiln_replica
xwrep rep 0 cparasitic c=51f
xsamp rep ref samp vdd 0 kiln_sampler

.save v(trig) v(en) v(c7) v(gate) v(win) v(vdd) v(vddh)

* Every window steps through the stimulus' grid of breakpoints from 1.1 ns before its trig edge
* to 7 ns after it, so the arming edges of all windows share one step pattern. Between windows
* nothing is measured, and the column decks' largest step of 0.5 ns serves.
* The edges of this deck are its figures, so it takes a tenth of the configuration's charge
* tolerance: at 1e-15 C an arming edge sat 10 ps from a run at half the step and 1e-17 C, at
* 1e-16 C under 1 ps (gate_step bench, tt, schematic, 2026-12-21).
.options chgtol=1e-16
.control
tran 50p 2384n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata admission.txt trig en c7 gate win
let vdd_v = v(vdd)[0]
let vddh_v = v(vddh)[0]
print vdd_v vddh_v
rusage time
.endc

.end
