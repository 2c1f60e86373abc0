* bitline_loads: what pixels 4 to 7 hang on the column's bitline

* Pixels 4 to 7: the column's 18 fF of upper bitline wire and their select devices off on empty
* memories. Each memory has its own MIM and reset device, as in the pixel, so the select
* junctions sit at the column's bias.
.subckt upper_bitline bl rsel rst_b vdd vss
xw_bl bl vss cparasitic c=18f

xsel4 bl rsel mem4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcm4 mem4 vss cap_cmim w=8u l=6u
xrst4 mem4 rst_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xsel5 bl rsel mem5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcm5 mem5 vss cap_cmim w=8u l=6u
xrst5 mem5 rst_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xsel6 bl rsel mem6 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcm6 mem6 vss cap_cmim w=8u l=6u
xrst6 mem6 rst_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xsel7 bl rsel mem7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcm7 mem7 vss cap_cmim w=8u l=6u
xrst7 mem7 rst_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends upper_bitline
