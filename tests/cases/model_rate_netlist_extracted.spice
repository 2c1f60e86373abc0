* kiln_strip as extracted, cut down to the devices on two memory nodes
.subckt kiln_strip cath0 cath1 cath2 cath3 vq arm_hb off_h vcas gate rst_b rsel0 rsel1 rsel2 rsel3 bl pre_b sae vref hit vdd vddh vss
X6 vdd rst_b xpix0_mem vdd sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
X33 xpix0_mem rsel0 bl vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X90 xpix1_mem rsel1 bl vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X150 xpix0_mem vss cap_cmim l=6u w=8u
X159 xpix1_mem vss cap_cmim l=6u w=8u
.ends
