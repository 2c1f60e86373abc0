* kiln_pixel: gated SPAD front end with active recharge and a one-bit dynamic memory

.subckt kiln_pixel cath vq arm_hb off_h vcas gate rst_b rsel bl vdd vddh vss

* quench, arming, recharge, clamp, cascode
* 0.5u x 4 x 11u (3 bends): about 150 kOhm typical, about 93 kOhm at bcs and 105 C
xrq vq cath vss rhigh w=0.5u l=11u b=3
* 2u/0.4u: arms about 27 fF to vddh well inside the 0.5 ns arm pulse at ss_cold
xma cath arm_hb vddh vddh sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1u/0.4u: lifts the cathode from the passive level to vddh in well under 1 ns
xmr cath rch_hb vddh vddh sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5u/0.45u: empties the cathode in about 0.5 ns at the end of the window
xmc cath off_h vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1u/0.45u: same W/L as the vcas replica diode, so an armed pixel leaks the replica current at most
xmk cath vcas sn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense inverter and keeper
* 0.3u/0.13u: minimum logic, drives only the det latch and the keeper
xinvn inv sn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp inv sn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.15u/1u: a few uA, far below what the cascode sinks during an avalanche
xkeep sn inv vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* det latch: detb = not(gate and clrb and (inv or det))
* 0.3u/0.13u throughout: minimum logic, every load is a few fF inside the pixel
xlng detb gate dl1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlnc dl1 clrb dl2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlni dl2 inv vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlnd dl2 det vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlpg detb gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlpc detb clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlpi dl3 inv vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlpd detb det dl3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetn det detb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetp det detb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold-off: slow fall of d1b after det rises, fast rise when det clears
* The switch sits on d1b and the long device under it, with its gate on vdd, so d1b can only be
* pulled down. With the long device on d1b, its channel formed from below at every detection and
* kicked d1b 0.6 V above vdd. The long device's channel still shares charge with d1b when the
* switch closes, so it is kept short and d1b carries a MOS capacitor that swamps that share.
* 0.3u/0.13u switch, and a pull-up that restores d1b within about 0.2 ns when det clears
xhon d1b det dhx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhop d1b det vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.15u/2.5u: about 1.5 ns from det to rch at tt against the capacitor below
xhol dhx vdd vss vss sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 1u/1u gate on d1b: about 12 fF while d1b is above the threshold, over the whole slow edge
xhcap vss d1b vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.3u/0.13u: sharpens the slow d1b edge for the shifter
xrcn rch d1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrcp rch d1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pulse width: clrb falls slowly after rch rises and clears det, which ends the pulse
* Switch on clrb and a short long device under it, as in the hold-off
xpwn clrb rch dpx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpwp clrb rch vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.15u/1.2u against the capacitor below: about 1 ns of recharge at tt
xpwl dpx vdd vss vss sg13_lv_nmos w=0.15u l=1.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 1u/0.5u gate on clrb, about 6 fF
xpcap vss clrb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* recharge level shifter, static only while idle
* 2u/0.45u against a 0.3u/2u load: MR's gate falls within about 0.5 ns at ss_cold with 1.08 V on the pull-down
xlsn1 rch_hb rch vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1u/0.45u: only restores the idle state after the pulse
xlsn2 rch_h d1b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlsp1 rch_hb rch_h vddh vddh sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlsp2 rch_h rch_hb vddh vddh sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* memory
* 8u x 6u: about 72 fF against the column's 45 fF bitline. A hit pulls the bitline to about
* 0.38 vdd, where the select device still has gate drive, so the share ends before sae at ss_cold.
xcm mem vss cap_cmim w=8u l=6u
* 0.3u/1u: resets 72 fF in about 10 ns within the three-clock frame reset, and leaks about
* 0.2 nA into a stored hit at ff_hot
xrst mem rst_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Gate device on the memory side. Next to vss, its channel charge kicks the floating
* middle node below vss at every gate fall, and the det device then drains an empty mem.
* 0.6u/0.13u gate device and 1.2u/0.13u det device. Half these widths emptied 72 fF in about
* 3 ns at ss_cold, so capture ended 1.6 ns before gate fell there and a hit 1.9 ns before it
* read empty on a drawn pixel at sf_cold. A stored hit rises by part of the gate device's channel
* charge at every window, which the retention margin must still cover.
xsg mem gate stk vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsd stk det vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 0.3u/0.13u: leaks as little as a 0.15u device into a stored hit (about 0.3 nA at ff_hot),
* because of the narrow-width threshold shift, with 0.7 of its threshold spread. Keep L at the
* minimum, because longer lv devices leak more at ff_hot in this kit.
xsel bl rsel mem vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends kiln_pixel
