* kiln_strip: pixels 0 to 3 and the sense amplifier, the drawn core of the column
* Decks include kiln_pixel.sp and kiln_sense_amp.sp ahead of this file.

.subckt kiln_strip cath0 cath1 cath2 cath3 vq arm_hb off_h vcas gate rst_b rsel0 rsel1 rsel2 rsel3
+ bl pre_b sae vref hit vdd vddh vss

xpix0 cath0 vq arm_hb off_h vcas gate rst_b rsel0 bl vdd vddh vss kiln_pixel
xpix1 cath1 vq arm_hb off_h vcas gate rst_b rsel1 bl vdd vddh vss kiln_pixel
xpix2 cath2 vq arm_hb off_h vcas gate rst_b rsel2 bl vdd vddh vss kiln_pixel
xpix3 cath3 vq arm_hb off_h vcas gate rst_b rsel3 bl vdd vddh vss kiln_pixel

xsa bl pre_b sae vref hit vdd vss kiln_sense_amp

* wire of pixels 0 to 3, 80 um of each line at 0.15 fF/um
xw_vq vq vss cparasitic c=12f
xw_arm arm_hb vss cparasitic c=12f
xw_off off_h vss cparasitic c=12f
xw_vcas vcas vss cparasitic c=12f
xw_gate gate vss cparasitic c=12f
xw_rst rst_b vss cparasitic c=12f
* half the bitline wire; the rest is on pixels 4 to 7
xw_bl bl vss cparasitic c=8f
* select lines cross the column, 20 um each
xw_sel0 rsel0 vss cparasitic c=3f
xw_sel1 rsel1 vss cparasitic c=3f
xw_sel2 rsel2 vss cparasitic c=3f
xw_sel3 rsel3 vss cparasitic c=3f

.ends kiln_strip
