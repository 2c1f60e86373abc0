* kiln_replica: one pixel front end beyond pixel 7, never fired

.subckt kiln_replica vq arm_hb off_h vcas rep vdd vddh vss

* front end, sized as the pixel's
xrq vq cath vss rhigh w=0.5u l=11u b=3
xma cath arm_hb vddh vddh sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc cath off_h vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk cath vcas sn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 24 fF, against the pixel's 20 fF junction: the replica senses arming about 5 ps (ff) to
* 15 ps (ss) later than pixel 7, so the search lands that much earlier. The search rounds
* upward, by up to a whole LSB, and an LSB is about 95 ps at the fast corners.
xcj cath vss cap_cmim w=4u l=4u

* sense inverter and keeper
xinvn senseb sn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp senseb sn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeep sn senseb vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* return wire driver
* The sampler stalls on a slow data edge, so the return wire gets a buffered one.
xb1n repb senseb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1p repb senseb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2n rep repb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p rep repb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends kiln_replica
