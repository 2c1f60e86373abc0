* kiln_sampler: arrival-order detector between the replica's edge and ref, with a held output

.subckt kiln_sampler d clk q vdd vss

* ref path
* The same three stages as the replica's readout (sense inverter, buffer, return wire driver) with
* like loads, so ref reaches the arbiter through what the replica's edge goes through and
* the two delays follow each other over process, supply and temperature. Only the cascode and
* the cathode's own rise stay outside the match.
* sense inverter copy, 0.3u/0.3u as in the replica, loaded by a dummy keeper gate
xr1n ra clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1p ra clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrk vdd ra vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* buffer copies, 0.5u/1u and 1u/2u
xr2n rb ra vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2p rb ra vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3n rc rb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3p rc rb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 35 fF, less than the return wire's 51 fF on purpose: ref then arrives about 40 ps (tt) sooner
* than a replica edge that left at the same time, which sets the search about half an LSB
* earlier. The search keeps a bit while the edge is late, so without it the edge landed up to a
* whole LSB after its threshold (21 to 69 ps late over the corners, trim bench, schematic).
xrw rc vss cap_cmim w=4.83u l=4.83u

* arbiter
* Cross-coupled NOR gates: the first input to fall wins and holds until both are high again.
* na rises when the replica armed first (early), nb when ref came first (late). Both inputs see
* the same gate, so the decision sits at equal arrival with no lag of its own.
* 0.6u NMOS and 1.2u PMOS: a stage's worth of load on each path, and a regeneration time of a
* few tens of ps
xan1 na d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xan2 na nb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xap1 ap d vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xap2 na nb ap vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbn1 nb rc vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbn2 nb na vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbp1 bp rc vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbp2 nb na bp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* output latch
* q = 1 for late. The arbiter hands the grant to the loser once the winner's input returns, which
* for a late edge happens a few stages after ref falls, just when the logic takes the decision. So
* the grants pass into an SR latch only while ref is high, and ref closes it ahead of that.
xsln1 sl nb sl1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsln2 sl1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xslp1 sl nb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xslp2 sl clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsen1 se na se1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsen2 se1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsep1 se na vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsep2 se clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqn1 q sl q1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqn2 q1 qb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp1 q sl vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xqp2 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbq1 qb se b1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbq2 b1 q vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbp1q qb se vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbp2q qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends kiln_sampler
