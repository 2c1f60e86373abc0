* kiln_gate_gen: trimmed delay line, drivers and vcas bias at the column foot

* kiln_iref_pin: the iref pin's diode, clamp and power-down switch
.subckt kiln_iref_pin iref nsrc pdb vdd vss
* The pin is the diode itself, and the power-down switch sits under it and under every copy of
* it. A switch in series with the pin leaves too little gate drive at ss_cold (1.08 V less
* the pin voltage) and lost the operating point there.
* Every bias device is built from fingers of one 0.5u/4u unit, about 1 uA each. A long unit
* keeps the mirrors out of deep subthreshold, where drain voltage and width edges set the ratio.
xni iref iref nsrc vss sg13_lv_nmos w=5u l=4u ng=10 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* Clamp: holds the pin below about vdd plus a threshold once the path is open, which also
* keeps the operating-point search off absurd pin voltages with an ideal source on the pin.
xicl iref iref vdd vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 10u/0.13u: a few mV at 15 uA (the pin and its DAC and vcas copies) with the full vdd on its gate,
* opens every iref copy in power-down
xsw nsrc pdb vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends kiln_iref_pin

* kiln_vcas: the pixel cascode's bias, a replica on 2 uA mirrored from the iref pin
* Its own subcircuit, so the strip benches take vcas from the very same devices. nsrc is the
* source of the pin's diode, above the power-down switch.
.subckt kiln_vcas iref nsrc pd vcas vdd vddh vss
* Every window kicks vcas down through the eight cascode gates, and only the mirror current
* pulls it back, while the diode clamps it at once when kicked up. On 0.2 uA it sagged by
* 0.3 V in operation (trim bench, sf_cold), which slowed every sense node. 2 uA recovers a
* window's kick in about 15 ns. The diode is widened with the current to keep its level.
* One 0.5u/4u unit (1 uA) in the reference branch and a 1:2 PMOS mirror: the output keeps its
* 2 uA and the branch from vddh that only sets the mirror's gate costs 1 uA, not 2 (3.3 uW).
xnc vc1 iref nsrc vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkc vc2 vdd vc1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc1 vc2 vc2 vddh vddh sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc2 vcas vc2 vddh vddh sg13_hv_pmos w=2u l=2u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdc vcas vcas vdd vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvoff vcas pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kiln_vcas

.subckt kiln_gate_gen trig en trim0 trim1 trim2 trim3 trim4 trim5 pd rst_n iref arm_hb off_h vq gate vcas win vdd vddh vss

* control inverters
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsn rstnb rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsp rstnb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clrb = not(pd or not rst_n)
xcln1 clrb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcln2 clrb rstnb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclp1 clp pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclp2 clrb rstnb clp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* iref input: the pin's diode, its clamp and the power-down switch
xpin iref nsrc pdb vdd vss kiln_iref_pin

* DAC reference: 3 uA into a diode of 23 DAC units
xnm vpr iref nsrc vss sg13_lv_nmos w=1.5u l=4u ng=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpr vpr vpr vdd vdd sg13_lv_pmos w=9.2u l=6u ng=23 as=3.128p ad=3.128p ps=19.08u pd=19.08u
xpoff vpr pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DAC: unit 0.4u/6u (2.4 um2, lv PMOS matches better than lv NMOS), about 130 nA
* Each weight is one device of scaled width so that every weight draws its own mismatch.
* Fingers of the unit width keep the narrow-width shift the same in every weight.
* 27 units: fixed part, so code 0 to 63 spans 3.3 in current. The part of the arming delay that
* does not scale with the current runs from about 1.8 ns (ff, 1.32 V, -40 C) to 3.3 ns (ss at
* 105 C), and the arming ramp's own charge kick and bias dip add a part that hardly scales either.
* With this span code 0 stays above 5.5 ns and code 63 below 4.55 ns at every corner and crossing.
xp0 vbn vpr vdd vdd sg13_lv_pmos w=10.8u l=6u ng=27 as=3.672p ad=3.672p ps=22.28u pd=22.28u
xp1 db0 vpr vdd vdd sg13_lv_pmos w=0.4u l=6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp2 db1 vpr vdd vdd sg13_lv_pmos w=0.8u l=6u ng=2 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp3 db2 vpr vdd vdd sg13_lv_pmos w=1.6u l=6u ng=4 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xp4 db3 vpr vdd vdd sg13_lv_pmos w=3.2u l=6u ng=8 as=1.088p ad=1.088p ps=7.08u pd=7.08u
xp5 db4 vpr vdd vdd sg13_lv_pmos w=6.4u l=6u ng=16 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xp6 db5 vpr vdd vdd sg13_lv_pmos w=12.8u l=6u ng=32 as=4.352p ad=4.352p ps=26.28u pd=26.28u
* NMOS switches: vbn sits near 0.5 V at ss_cold, which leaves them under 0.6 V of gate drive,
* so each is sized for a drop of a few tens of mV at its weight's current
xs1 db0 trim0 vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 db1 trim1 vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 db2 trim2 vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 db3 trim3 vbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs5 db4 trim4 vbn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs6 db5 trim5 vbn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* starving bias: 12 units carry the DAC current, about 0.5 uA each at code 32 (tt)
xnb vbn vbn vss vss sg13_lv_nmos w=6u l=4u ng=12 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 0.6 pF on vbn: the two starvers' sources fall to vss when a window starts and pull vbn down
* through their gate capacitance. Without it vbn dipped 70 mV for the whole arming ramp (gate_gen
* at ff_hot), so the edge depended on how the dip recovered rather than on the DAC current.
xcb vbn vss cap_cmim w=20u l=20u
xboff vbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vcas: replica of the pixel cascode on 2 uA, mirrored from the iref pin
xvcas iref nsrc pd vcas vdd vddh vss kiln_vcas

* en capture
* en is latched while trig is low and held from trig's rising edge, so an edge is either admitted
* or refused whole. The one-shot fires from td3, three inverters after the latch closes, which is
* the time the latch has to resolve a half-taken level. With en straight into the one-shot, en rising
* up to 150 ps after the edge opened the window up to 165 ps late.
* The input and the keeper are both clocked inverters of logic size, so en passes in two strong
* gates and a half-taken level regenerates through a full-size loop. A jam latch written by NMOS
* stacks was tried first: its latch node rose through the 0.3u PMOS alone, and en rising 200 ps
* before the edge still opened the window 12 ps late at ss, 105 C.
* 0.6u/1.2u: enin drives the input stage's 1.8u of gate
xein enin en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xeip enin en vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2u/2.4u: trb drives both clocked stages and td1, and its fall closes the input's NMOS side
xcbn trb trig vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcbp trb trig vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=4.88u pd=4.88u
* input, transparent while trig is low, clock devices next to the output
xel1 el1 enin vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xel2 enl trig el1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xel3 enl trb el2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xel4 el2 enin vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* keeper, clocked on while trig is high
* Twice the input's width, so a half-taken level regenerates faster than the input moves it
xekn ekb enl vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xekp ekb enl vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xek1 ek1 ekb vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=4.88u pd=4.88u
xek2 enl trb ek1 vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=4.88u pd=4.88u
xek3 enl trig ek2 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xek4 ek2 ekb vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* trig delayed past the latch's resolution
* Three 0.3u/0.6u inverters, about 200 ps after trb at ss, 105 C. With one, a latch taken
* half-way at ss_cold still opened its window 26 ps late (trigger_admission bench), and each
* further stage cuts that band of en times by the latch's regeneration over its delay.
xtd1n td1 trb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtd1p td1 trb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtd2n td2 td1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtd2p td2 td1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtd3n td3 td2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtd3p td3 td2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* trigger one-shot
* L=0.5u inverters: about 150 ps of set pulse at tt
xt1n t1 td3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1p t1 td3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2n t2 t1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2p t2 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3n tdb t2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3p tdb t2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn1 setb td3 sn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn2 sn1 tdb sn2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn3 sn2 enl sn3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn4 sn3 clrb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsp1 setb td3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp2 setb tdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp3 setb enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp4 setb clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* window latch: set by the one-shot, cleared by the last ramp or clrb
xqn1 q setb qn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqn2 qn1 qb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp1 q setb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn1 qb q bn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn2 bn1 clr bn2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn3 bn2 clrb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbp1 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp2 qb clr vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp3 qb clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwn win qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwp win qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* delay line
* Each stage discharges a MIM ramp with a starved current and squares it up with an inverter,
* so its delay goes as C x vdd/2 / I with I a copy of iref. The slow corner has the low vdd and
* the large MIM, the fast corner the reverse, so the trimmed stages move little with the corner.
* The starver sits on the ramp and the switch under it, because with the switch on top the
* ramp shares its charge with the long starver's channel and the delay collapses.
* The precharge devices (0.3u/0.13u) clear the line unstarved in well under a nanosecond.
* Only the two taps before the arming edge are starved from vbn. Between windows their sources
* are held at vbn, because a floating source crept up for hundreds of ns through the starver
* and the next window's first edge then came up to 90 ps late (memory bench, ff_hot, code 8).
* arming tap
* 6 units, 4.9 fF: the cathode arms at 5.0 ns near code 20 (tt)
xl1p r1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl1s r1 vbn s1 vss sg13_lv_nmos w=3u l=4u ng=6 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xl1n s1 q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.3u/0.13u: returns the starver's channel to vbn within a few ns after the window
xl1h s1 qb vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1 r1 vss cap_cmim w=1.81u l=1.81u
xi1n o1 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p o1 r1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* clamp release tap, in parallel with the arming tap
* 6 units, 3.7 fF: a fixed fraction of the arming delay, off_h falls 0.4 to 1 ns before arming
xl0p r0 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl0s r0 vbn s0 vss sg13_lv_nmos w=3u l=4u ng=6 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xl0n s0 q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl0h s0 qb vbn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc0 r0 vss cap_cmim w=1.58u l=1.58u
xi0n o0 r0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi0p o0 r0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* arm pulse end
* Starved straight from the iref pin and not from the DAC, so the pulse does not shrink with
* the code. 1.5u/1u on the smallest MIM: about 0.7 ns at the foot (tt), 0.65 ns on the line at sf_cold.
xl5p rp o1c vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl5s rp iref s5 vss sg13_lv_nmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xl5n s5 o1c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc5 rp vss cap_cmim w=1.14u l=1.14u
xi5n ap rp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi5p ap rp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* window end, first stage
* One unit on the iref pin and no MIM, about 1 ns (tt). On 15 units of vbn its ramp kicked vbn
* by 65 mV at every window's end, and 2.4 mV of that was left when the next window started.
xl2p r2 o1c vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl2s r2 iref s2 vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2n s2 o1c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n o2 r2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p o2 r2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* window end tap
* One unit on the iref pin and 10.3 fF: about 10 ns (tt); gate falls, then off_h rises and vq falls.
* Starved from the pin and not from the DAC, so the window keeps its width at every code. On the
* DAC it followed the trim, and the search left it 10.6 to 13.8 ns wide over the corners.
xl3p r3 o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl3s r3 iref s3 vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl3n s3 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc3 r3 vss cap_cmim w=2.62u l=2.62u
xi3n o3 r3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi3p o3 r3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* latch clear
* One unit on the iref pin and the smallest MIM: about 2 ns, after off_h and vq have turned. The
* ramp clears the latch directly. It is off vbn for the same reason as the window end's first stage.
xl4p r4 o3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl4s r4 iref s4 vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc4 r4 vss cap_cmim w=1.14u l=1.14u
* Two inverters square the ramp before it clears the window latch. On one unit of the pin the
* ramp falls at about 0.2 V/ns, and driving the latch with it left the latch in its linear
* region for a nanosecond as win fell into the logic, where the trim runs stopped at tt.
xc4an clrb4 r4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc4ap clrb4 r4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc4bn clr clrb4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc4bp clr clrb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl4n s4 o3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tap buffers
* 0.3u/0.13u here and in the tap logic: minimum logic, each drives one or two gates
xb0n b0 o0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb0p b0 o0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb1n b1 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb1p b1 o1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* o1 drives b1 alone, and the later stages take o1c. The switches of the arm pulse end and the
* window end have floating sources whose level follows the time since the last window, and as
* loads of o1 they made the arming edge up to 40 ps later after an idle stretch (memory bench,
* ss_cold). Holding those sources at the iref pin instead lost the column's operating point at
* ss_cold.
xb1cn o1c b1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb1cp o1c b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* tap logic: clamp release, arming level, arming pulse
xofn1 soff b0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofn2 soff o3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofp1 ofp b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xofp2 soff o3 ofp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xofin soffb soff vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofip soffb soff vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvqn1 svq b1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvqn2 svq o3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvqp1 vqp b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvqp2 svq o3 vqp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvqin svqb svq vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvqip svqb svq vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarn1 sarm b1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xarn2 sarm ap arn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarn3 arn seen vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarp1 arp b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarp2 sarm ap arp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarp3 sarm seen arp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarin sarmb sarm vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xarip sarmb sarm vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* level shifters to vddh
* 3u/0.45u pull-downs against 0.3u/1u loads: they win at sf_cold with 1.08 V gates
xhon1 offo_b soff vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhon2 offo soffb vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhop1 offo_b offo vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhop2 offo offo_b vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhvn1 vqo_b svq vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhvn2 vqo svqb vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhvp1 vqo_b vqo vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhvp2 vqo vqo_b vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhan1 armo_b sarm vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhan2 armo sarmb vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xhap1 armo_b armo vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhap2 armo armo_b vddh vddh sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* arming seen at the driver
* The arming pulse ends only once the shifter has turned the arm driver on (armm high), so a
* slow shifter at low vdd and 105 C stretches the pulse instead of swallowing it. seenb is
* precharged while the line is clear and held by a weak keeper through the window.
xsdn seenb armm vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdp seenb o1c vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsin seen seenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsip seen seenb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xskn seenb seen vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xskp seenb seen vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hv line drivers
* Every line is driven from the shifter side that falls at the window's start, because the
* pull-down edge of a shifter is fast and its pull-up edge is slow.
xdo1n offm offo_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdo1p offm offo_b vddh vddh sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdon off_h offm vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdop off_h offm vddh vddh sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdvn vq vqo_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdvp vq vqo_b vddh vddh sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xda1n armm armo_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xda1p armm armo_b vddh vddh sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdan arm_hb armm vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdap arm_hb armm vddh vddh sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* arming seen at the foot: armedb falls once vq has risen
* 0.15u/0.5u pull-up: it only holds armedb high between windows
xamp armedb svq vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xamn armedb vq vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate: open once the arm pulse has been ended and vq is up, closed at the end tap
* A photon during the arm pulse collapses its cathode, which the arming device then holds near
* 0.3 V. Once arm_hb rises again, the arming device recharges the cathode within a few hundred
* ps, so gate must already be high by then. gate therefore opens when the pulse end is sent
* (sarm falls after the driver has been seen on), about a shifter delay before arm_hb returns.
xgn1 gpre seenb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgn2 gpre o3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgn3 gpre armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgn4 gpre sarm vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgp1 gp1 seenb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgp2 gp2 o3 gp1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgp3 gp3 armedb gp2 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgp4 gpre sarm gp3 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xg1n gbuf gpre vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg1p gbuf gpre vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg2n gate gbuf vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2p gate gbuf vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends kiln_gate_gen
