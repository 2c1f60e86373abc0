* kiln_power_switch: vdd_sw header for the switched logic, its level shifter and decoupling

* The header is off while sleep is high: its gate then sits at vddh, at least 1.68 V above its
* source, so it leaks nothing worth counting even at ff_hot.
.subckt kiln_power_switch sleep vdd_sw vdd vddh vss

* sleep and its complement on vdd for the two pull-downs
xinp sleep_b sleep vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinn sleep_b sleep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* level shifter to vddh
* The pull-downs see only vdd on their gates, 1.08 V at ss_cold against an hv threshold near
* 0.9 V, so they are made far stronger than the 0.3u/1u cross-coupled loads.
xsn1 out_b sleep vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsn2 out sleep_b vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsp1 out_b out vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp2 out out_b vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* header gate driver on vddh, so the header's gate does not load the shifter
xdp gate out_b vddh vddh sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn gate out_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* header
* 48 um keeps the drop at 60 uA (the switched part with its clock gate open, ss_cold) under 3%
* of vdd: it measured 27 uA at 32 mV for 20 um there, with 1.08 V of gate drive.
xhdr vdd_sw gate vdd vdd sg13_hv_pmos w=48u l=0.4u ng=8 as=10.2p ad=10.2p ps=66u pd=66u

* decoupling of vdd_sw
* A clock edge draws its charge from vdd_sw within a few hundred ps, faster than the header can
* refill it. On 5.4 pF an edge in the wake-up hold-off dips about 8 mV below the 27 mV of the
* header's drop (power_switch bench, ss_cold), so the decoupling is not what sets the droop.
* The MIM sits over the logic.
xdec1 vdd_sw vss cap_cmim w=30u l=30u
xdec2 vdd_sw vss cap_cmim w=30u l=30u
xdec3 vdd_sw vss cap_cmim w=30u l=30u
xdec4 vdd_sw vss cap_cmim w=30u l=30u

.ends kiln_power_switch
