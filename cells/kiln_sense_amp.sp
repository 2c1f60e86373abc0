* kiln_sense_amp: bitline precharge, StrongARM comparator and SR hold latch

.subckt kiln_sense_amp bl pre_b sae vref hit vdd vss

* bitline precharge
* 1u/0.13u: restores the column's 45 fF from 0.45 V to vdd well inside the 10 ns precharge clock
xmpre bl pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail
* 0.5u/1u: a weak tail keeps the source node near its reset level while the pair integrates,
* which cuts the kick into the floating bitline; the decision still lands within 1 ns
xmtail tail sae vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference bitline
* The pair kicks the floating bitline down by about 100 mV as the decision starts, while the bench
* holds vref stiff. We give vref its own capacitance behind 50 kOhm so both inputs take a like kick.
* 0.5u/18.4u rhigh: 50 kOhm, 1.5 ns to recover between decisions
xrref vref vrefi vss rhigh w=0.5u l=18.4u
* 3.4u x 3.4u cap_cmim: 17 fF. With the drawn strip's 7 fF of wiring on vrefi, it nulls the kick
* against the column's 45 fF bitline to within 3 mV at tt, ss_cold and ff_hot (sense_amp bench on
* the extracted strip), and the offset moves about 1.6 mV per fF of it.
xcref vrefi vss cap_cmim w=3.4u l=3.4u

* input pair
* 2u/0.5u each: 1 um2 of gate, pair offset sigma 5.5 mV from the kit's 3.9 mV um
xmina nodea bl tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminb nodeb vrefi tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled pair
* 1u/0.2u NMOS and 1u/0.2u PMOS: regeneration in about 100 ps, their mismatch divided by the pair gain
xmna outa outb nodea vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb outb outa nodeb vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa outa outb vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb outb outa vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to vdd while sae is low
* 0.5u/0.13u: only the latch nodes to restore in half a clock
xmra outa sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrb outb sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrna nodea sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrnb nodeb sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold latch: outb low sets hit, outa low clears it
* 0.5u/0.13u NMOS, 0.5u/0.13u PMOS: NAND gates loading both latch outputs alike
xmp1 hit outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 hit hitb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 hit outb set1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 set1 hitb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 hitb outa vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp4 hitb hit vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3 hitb outa clr1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn4 clr1 hit vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends kiln_sense_amp
