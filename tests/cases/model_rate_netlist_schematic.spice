* kiln_strip as drawn in its schematic
.subckt kiln_strip cath0 cath1 cath2 cath3 vq arm_hb off_h vcas gate rst_b rsel0 rsel1 rsel2 rsel3
+ bl pre_b sae vref hit vdd vddh vss
xpix0 cath0 vq arm_hb off_h vcas gate rst_b rsel0 bl vdd vddh vss kiln_pixel
xpix1 cath1 vq arm_hb off_h vcas gate rst_b rsel1 bl vdd vddh vss kiln_pixel
xpix2 cath2 vq arm_hb off_h vcas gate rst_b rsel2 bl vdd vddh vss kiln_pixel
xpix3 cath3 vq arm_hb off_h vcas gate rst_b rsel3 bl vdd vddh vss kiln_pixel
xsa bl pre_b sae vref hit vdd vss kiln_sense_amp
.ends kiln_strip
