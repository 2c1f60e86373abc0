* kiln_column: eight pixels, sense amplifier, gate generator, replica and sampler
* The top level; decks include it. Leaf cells come from their own files.

.include kiln_pixel.sp
.include kiln_sense_amp.sp
.include kiln_strip.sp
.include kiln_gate_gen.sp
.include kiln_replica.sp
.include kiln_sampler.sp

.subckt kiln_column cath0 cath1 cath2 cath3 cath4 cath5 cath6 cath7
+ trig ref iref vref code0 code1 code2 code3 code4 code5 en pd rst_n
+ rst_b pre_b sae rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7
+ hit samp win vdd vddh vss

* gate generator at the foot
xgen trig en code0 code1 code2 code3 code4 code5 pd rst_n iref arm_hb off_h vq gate vcas win vdd vddh vss kiln_gate_gen

* drawn strip: pixels 0 to 3 and the sense amplifier
xstrip cath0 cath1 cath2 cath3 vq arm_hb off_h vcas gate rst_b rsel0 rsel1 rsel2 rsel3 bl pre_b sae vref hit vdd vddh vss kiln_strip

* pixels 4 to 7
xpix4 cath4 vq arm_hb off_h vcas gate rst_b rsel4 bl vdd vddh vss kiln_pixel
xpix5 cath5 vq arm_hb off_h vcas gate rst_b rsel5 bl vdd vddh vss kiln_pixel
xpix6 cath6 vq arm_hb off_h vcas gate rst_b rsel6 bl vdd vddh vss kiln_pixel
xpix7 cath7 vq arm_hb off_h vcas gate rst_b rsel7 bl vdd vddh vss kiln_pixel

* wire of pixels 4 to 7, four drawn pixel tiles of 36.8 um
* Each line carries what the extracted strip gives it over its four pixels (Magic, capacitance only).
xw_vq vq vss cparasitic c=20f
xw_arm arm_hb vss cparasitic c=28f
xw_off off_h vss cparasitic c=27f
xw_vcas vcas vss cparasitic c=26f
xw_gate gate vss cparasitic c=41f
xw_bl bl vss cparasitic c=18f
xw_rst rst_b vss cparasitic c=30f
xw_sel4 rsel4 vss cparasitic c=3f
xw_sel5 rsel5 vss cparasitic c=3f
xw_sel6 rsel6 vss cparasitic c=3f
xw_sel7 rsel7 vss cparasitic c=3f

* replica beyond pixel 7, read back at the foot
xrep vq arm_hb off_h vcas rep vdd vddh vss kiln_replica
* return wire from the replica to the sampler, 340 um up the column at 0.15 fF/um
xw_rep rep vss cparasitic c=51f
xsamp rep ref samp vdd vss kiln_sampler
.ends kiln_column
