kiln-gate strip: a stored hit and an empty pixel read after 10 us of gating

.include ../cells/kiln_pixel.sp
.include ../cells/kiln_sense_amp.sp
.include ../cells/kiln_strip.sp
.include ../cells/kiln_gate_gen.sp
.include spad.sp
.include iref_source.sp
.include bitline_loads.sp

* frame reset 2 to 32 ns, a photon in the first window (40 ns), 200 dark windows after it,
* then rows 0 and 1 read from 10.1 us
.param tw0=40n tph={tw0+8n} tread=10.1u

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vlines vlines 0 {vddh}
vanode anode 0 -12

* vcas from the gate generator's own source, fed by the chip's bias block, on the lines' vddh
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vpd pd_s 0 0
vpdb pdb_s 0 {vdd}
rpd pd_s pd 1k
rpdb pdb_s pdb 1k
xpin iref nsrc pdb vdd 0 kiln_iref_pin
xvcas iref nsrc pd vcas vdd vlines 0 kiln_vcas

* column lines through 1 kOhm, 100 ps edges, 201 gate cycles at 20 MHz
voff off_s 0 pulse({vddh} 0 {tw0+4.45n} 0.1n 0.1n 10.9n 50n 201)
varm arm_s 0 pulse({vddh} 0 {tw0+4.95n} 0.1n 0.1n 0.4n 50n 201)
vvq vq_s 0 pulse(0 {vddh} {tw0+4.95n} 0.1n 0.1n 10.4n 50n 201)
vgate gate_s 0 pulse(0 {vdd} {tw0+5.55n} 0.1n 0.1n 9.3n 50n 201)
roff off_s off_h 1k
rarm arm_s arm_hb 1k
rvq vq_s vq 1k
rgate gate_s gate 1k

* frame reset for three clocks
* The bitline is held precharged through the exposure, which is the worst case for a stored hit;
* the logic itself leaves it floating between reads.
vrst rst_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 32n 0 32.1n {vdd})
rrst rst_s rst_b 1k
vvref vref_s 0 {0.7*vdd}
rvref vref_s vref 1k

* read: row 0 selected at tread, row 1 at tread + 20 ns, sae at the clock's falling edge
vpre pre_s 0 pwl(0 0 {tread-0.05n} 0 {tread+0.05n} {vdd} {tread+9.95n} {vdd} {tread+10.05n} 0
+ {tread+19.95n} 0 {tread+20.05n} {vdd} {tread+29.95n} {vdd} {tread+30.05n} 0)
vsel0 sel0_s 0 pwl(0 0 {tread-0.05n} 0 {tread+0.05n} {vdd} {tread+9.95n} {vdd} {tread+10.05n} 0)
vsel1 sel1_s 0 pwl(0 0 {tread+19.95n} 0 {tread+20.05n} {vdd} {tread+29.95n} {vdd} {tread+30.05n} 0)
vsae sae_s 0 pwl(0 0 {tread+4.95n} 0 {tread+5.05n} {vdd} {tread+9.95n} {vdd} {tread+10.05n} 0
+ {tread+24.95n} 0 {tread+25.05n} {vdd} {tread+29.95n} {vdd} {tread+30.05n} 0)
vsel_idle sel_idle 0 0
rpre pre_s pre_b 1k
rsel0 sel0_s rsel0 1k
rsel1 sel1_s rsel1 1k
rsel2 sel_idle rsel2 1k
rsel3 sel_idle rsel3 1k
rsae sae_s sae 1k

* pixels 4 to 7 on the bitline: the upper wire and four select devices on empty memories
rsel_upper sel_idle rsel_upper 1k
xupper bl rsel_upper rst_b vdd 0 upper_bitline
* the logic's input on hit
xw_hit hit 0 cparasitic c=5f

* SPADs; one photon on pixel 0
vph0 ph0 0 pwl(0 0 {tph} 0 {tph+50p} {vdd} {tph+150p} {vdd} {tph+200p} 0)
vph_dark ph_dark 0 0
xspad0 cath0 anode ph0 spad
xspad1 cath1 anode ph_dark spad
xspad2 cath2 anode ph_dark spad
xspad3 cath3 anode ph_dark spad

xstrip cath0 cath1 cath2 cath3 vq arm_hb off_h vcas gate rst_b rsel0 rsel1 rsel2 rsel3
+ bl pre_b sae vref hit vdd vddh 0 kiln_strip

.tran 5n {tread+32n}
.save v(xstrip.xpix0.mem) v(xstrip.xpix1.mem) v(hit) v(bl) v(vref)

* memory levels just before the read
.meas tran mem_hit_v find v(xstrip.xpix0.mem) at={tread-1n}
.meas tran mem_empty_v find v(xstrip.xpix1.mem) at={tread-1n}
.meas tran mem_hit_start_v find v(xstrip.xpix0.mem) at={tw0+20n}

* the logic takes hit at the rising clock edge after sae
.meas tran hit_row0_v find v(hit) at={tread+9.9n}
.meas tran hit_row1_v find v(hit) at={tread+29.9n}
.meas tran errors param='(hit_row0_v < 0.5*vdd) + (hit_row1_v > 0.5*vdd)'

* bitline against vref as sae rises, for the risen hit and the drooped empty node
.meas tran bl_row0_v find v(bl) at={tread+4.95n}
.meas tran bl_row1_v find v(bl) at={tread+24.95n}
.meas tran vref_v find v(vref) at={tread+4.95n}
.meas tran hit_rise_mv param='(mem_hit_v-mem_hit_start_v)*1e3'
.meas tran bl_margin_mv param='min(vref_v-bl_row0_v, bl_row1_v-vref_v)*1e3'

.end
