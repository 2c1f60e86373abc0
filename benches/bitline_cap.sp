kiln-gate bitline: the column's bitline capacitance at the sense amplifier
.include ../cells/kiln_pixel.sp
.include ../cells/kiln_sense_amp.sp
.include ../cells/kiln_strip.sp
.include ../cells/kiln_gate_gen.sp
.include iref_source.sp
.include bitline_loads.sp

* The bitline is precharged, released at 20 ns, and discharged by 2 uA from 25 ns. The
* capacitance is the current over the slope through vref +-30 mV, where the decision is taken.
.param trel=20n tsink=25n isink=2u

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* vcas as in the column
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vpd pd_s 0 0
vpdb pdb_s 0 {vdd}
rpd pd_s pd 1k
rpdb pdb_s pdb 1k
xpin iref nsrc pdb vdd 0 kiln_iref_pin
xvcas iref nsrc pd vcas vdd vddh 0 kiln_vcas

* idle lines: clamp on, arming off, gate closed, frame reset for the first 10 ns
voff off_s 0 {vddh}
varm arm_s 0 {vddh}
vvq vq_s 0 0
vgate gate_s 0 0
roff off_s off_h 1k
rarm arm_s arm_hb 1k
rvq vq_s vq 1k
rgate gate_s gate 1k
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_b 1k
vsel sel_s 0 0
rsel0 sel_s rsel0 1k
rsel1 sel_s rsel1 1k
rsel2 sel_s rsel2 1k
rsel3 sel_s rsel3 1k
rsel_upper sel_s rsel_upper 1k
vpre pre_s 0 pwl(0 0 {trel} 0 {trel+0.1n} {vdd})
rpre pre_s pre_b 1k
vsae sae_s 0 0
rsae sae_s sae 1k
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k

* the column: drawn strip with pixels 4 to 7 above it
xstrip cath0 cath1 cath2 cath3 vq arm_hb off_h vcas gate rst_b rsel0 rsel1 rsel2 rsel3
+ bl pre_b sae vref hit vdd vddh 0 kiln_strip
xupper bl rsel_upper rst_b vdd 0 upper_bitline
xw_hit hit 0 cparasitic c=5f

isink bl 0 pwl(0 0 {tsink} 0 {tsink+0.1n} {isink})

.tran 0.05n 80n
.save v(bl)

.meas tran t_col_hi when v(bl)={0.7*vdd+0.03} fall=1 from={tsink}
.meas tran t_col_lo when v(bl)={0.7*vdd-0.03} fall=1 from={tsink}
.meas tran column_bl_ff param='isink*(t_col_lo-t_col_hi)/0.06*1e15'
.end
