* kiln_gate_gen: trimmed delay line, drivers and vcas bias at the column foot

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

* iref input, opened in power-down
* 10u/0.13u: the gate sees only 1.08 V less the pin voltage at ss_cold
xsw iref pdb nref vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 16u/1u: low current density keeps the pin near 0.4 V at ss_cold
xni nref nref vss vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnoff nref pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DAC reference: about 2.5 uA into a diode of 33 DAC units
xnm vpr nref vss vss sg13_lv_nmos w=5.2u l=1u as=1.768p ad=1.768p ps=11.08u pd=11.08u
xpr vpr vpr vdd vdd sg13_lv_pmos w=13.2u l=6u ng=33 as=4.488p ad=4.488p ps=27.08u pd=27.08u
xpoff vpr pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* DAC: unit 0.4u/6u (2.4 um2, lv PMOS matches better than lv NMOS), about 76 nA
* Each weight is one device of scaled width so that every weight draws its own mismatch.
* Fingers of the unit width keep the narrow-width shift the same in every weight.
* 100 units: fixed part, so code 0 to 63 spans 1.63 in current
xp0 vbn vpr vdd vdd sg13_lv_pmos w=40u l=6u ng=100 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xp1 db0 vpr vdd vdd sg13_lv_pmos w=0.4u l=6u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp2 db1 vpr vdd vdd sg13_lv_pmos w=0.8u l=6u ng=2 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp3 db2 vpr vdd vdd sg13_lv_pmos w=1.6u l=6u ng=4 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xp4 db3 vpr vdd vdd sg13_lv_pmos w=3.2u l=6u ng=8 as=1.088p ad=1.088p ps=7.08u pd=7.08u
xp5 db4 vpr vdd vdd sg13_lv_pmos w=6.4u l=6u ng=16 as=2.176p ad=2.176p ps=13.48u pd=13.48u
xp6 db5 vpr vdd vdd sg13_lv_pmos w=12.8u l=6u ng=32 as=4.352p ad=4.352p ps=26.28u pd=26.28u
* NMOS switches: the DAC output sits near 0.4 V, so trim at vdd turns them fully on
xs1 db0 trim0 vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2 db1 trim1 vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3 db2 trim2 vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 db3 trim3 vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs5 db4 trim4 vbn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs6 db5 trim5 vbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* starving biases: vbn carries the DAC current, vbp about a sixth of it
xnb vbn vbn vss vss sg13_lv_nmos w=6.6u l=1u as=2.244p ad=2.244p ps=13.88u pd=13.88u
xnb2 vbp vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vcas: replica of the pixel cascode, 1u/0.45u, on about 0.2 uA
xnc vc1 nref vss vss sg13_lv_nmos w=1.2u l=3.75u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xkc vc2 vdd vc1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc1 vc2 vc2 vddh vddh sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpc2 vcas vc2 vddh vddh sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdc vcas vcas vdd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvoff vcas pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trigger one-shot
* L=0.5u inverters: about 150 ps of set pulse
xt1n t1 trig vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1p t1 trig vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2n t2 t1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2p t2 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3n tdb t2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3p tdb t2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn1 setb trig sn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn2 sn1 tdb sn2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn3 sn2 en sn3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsn4 sn3 clrb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsp1 setb trig vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp2 setb tdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp3 setb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp4 setb clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* window latch: set by the one-shot, cleared by the end tap or clrb
xqn1 q setb qn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqn2 qn1 qb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp1 q setb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn1 qb q bn1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn2 bn1 o15 bn2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn3 bn2 clrb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbp1 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp2 qb o15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp3 qb clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwn win qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwp win qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* delay line
* Odd stages starve the pull-down and even stages the pull-up, so the window's leading
* wave is slow and trimmed while the clearing wave runs through unstarved devices.
* The starving widths set each stage's share of the cycle.
* stage 1
xl1s s1 vbn vss vss sg13_lv_nmos w=2.35u l=1u as=0.799p ad=0.799p ps=5.38u pd=5.38u
xl1n o1 q s1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl1p o1 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1 o1 vss cap_cmim w=1.63u l=1.63u
* stage 2
xl2s s2 vbp vdd vdd sg13_lv_pmos w=4.70u l=1u as=1.598p ad=1.598p ps=10.08u pd=10.08u
xl2p o2 o1 s2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl2n o2 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc2 o2 vss cap_cmim w=1.63u l=1.63u
* stage 3
xl3s s3 vbn vss vss sg13_lv_nmos w=2.35u l=1u as=0.799p ad=0.799p ps=5.38u pd=5.38u
xl3n o3 o2 s3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl3p o3 o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3 o3 vss cap_cmim w=1.63u l=1.63u
* stage 4, off_h tap
xl4s s4 vbp vdd vdd sg13_lv_pmos w=4.70u l=1u as=1.598p ad=1.598p ps=10.08u pd=10.08u
xl4p o4 o3 s4 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl4n o4 o3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc4 o4 vss cap_cmim w=1.63u l=1.63u
* stage 5, arming tap
xl5s s5 vbn vss vss sg13_lv_nmos w=4.30u l=1u as=1.462p ad=1.462p ps=9.28u pd=9.28u
xl5n o5 o4 s5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl5p o5 o4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 6, arm pulse end tap
xl6s s6 vbp vdd vdd sg13_lv_pmos w=2.45u l=1u as=0.833p ad=0.833p ps=5.58u pd=5.58u
xl6p o6 o5 s6 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl6n o6 o5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stage 7, gate opening tap
xl7s s7 vbn vss vss sg13_lv_nmos w=1.55u l=1u as=0.527p ad=0.527p ps=3.78u pd=3.78u
xl7n o7 o6 s7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl7p o7 o6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* stages 8 to 14, window length, vq falls from stage 13
xl8s s8 vbp vdd vdd sg13_lv_pmos w=3.85u l=1u as=1.309p ad=1.309p ps=8.38u pd=8.38u
xl8p o8 o7 s8 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl8n o8 o7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc8 o8 vss cap_cmim w=1.63u l=1.63u
xl9s s9 vbn vss vss sg13_lv_nmos w=1.95u l=1u as=0.663p ad=0.663p ps=4.58u pd=4.58u
xl9n o9 o8 s9 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl9p o9 o8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc9 o9 vss cap_cmim w=1.63u l=1.63u
xl10s s10 vbp vdd vdd sg13_lv_pmos w=3.85u l=1u as=1.309p ad=1.309p ps=8.38u pd=8.38u
xl10p o10 o9 s10 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl10n o10 o9 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc10 o10 vss cap_cmim w=1.63u l=1.63u
xl11s s11 vbn vss vss sg13_lv_nmos w=1.95u l=1u as=0.663p ad=0.663p ps=4.58u pd=4.58u
xl11n o11 o10 s11 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl11p o11 o10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc11 o11 vss cap_cmim w=1.63u l=1.63u
xl12s s12 vbp vdd vdd sg13_lv_pmos w=3.85u l=1u as=1.309p ad=1.309p ps=8.38u pd=8.38u
xl12p o12 o11 s12 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl12n o12 o11 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc12 o12 vss cap_cmim w=1.63u l=1.63u
xl13s s13 vbn vss vss sg13_lv_nmos w=1.95u l=1u as=0.663p ad=0.663p ps=4.58u pd=4.58u
xl13n o13 o12 s13 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl13p o13 o12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc13 o13 vss cap_cmim w=1.63u l=1.63u
* stage 14, gate closing and clamp tap
xl14s s14 vbp vdd vdd sg13_lv_pmos w=8.00u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xl14p o14 o13 s14 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl14n o14 o13 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc14 o14 vss cap_cmim w=1.63u l=1.63u
* stage 15, end tap: clears the latch
xl15s s15 vbn vss vss sg13_lv_nmos w=5.60u l=1u as=1.904p ad=1.904p ps=11.88u pd=11.88u
xl15n o15 o14 s15 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl15p o15 o14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfin fin o15 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfip fin o15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tap buffers: square up the ramps before the shifters
xb4n b4 o4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb4p b4 o4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb5n b5 o5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb5p b5 o5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb6n b6 o6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xb6p b6 o6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tap logic: clamp release, arming level, arming pulse
xofn1 soff b4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofn2 soff o14 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofp1 ofp b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xofp2 soff o14 ofp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xofin soffb soff vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xofip soffb soff vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvqn1 svqb b5 vqn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvqn2 vqn o13 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvqp1 svqb b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvqp2 svqb o13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvqin svq svqb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvqip svq svqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarn1 sarmb b5 arn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarn2 arn b6 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xarp1 sarmb b5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xarp2 sarmb b6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xarin sarm sarmb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xarip sarm sarmb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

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

* gate: open from the gate tap once armed, closed at the closing tap
xgn1 gpre o7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgn2 gpre o14 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgn3 gpre armedb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgp1 gp1 o7 vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xgp2 gp2 o14 gp1 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xgp3 gpre armedb gp2 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xg1n gbuf gpre vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xg1p gbuf gpre vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xg2n gate gbuf vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2p gate gbuf vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends kiln_gate_gen
