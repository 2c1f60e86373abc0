* iref_source: the chip's bias block, a PMOS mirror sourcing 10 uA from vdd into iref

* The reference branch hangs on vddb, so a bench that measures the macro's supply current
* can keep it off vdd. The output device runs into triode once the macro opens iref's path.
.subckt iref_source iref vdd vddb
xref bias bias vddb vddb sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
ibias bias 0 10u
xout iref bias vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* decoupling of the mirror's gate line; without it the reference node has only two gates on it
xc_bias bias vddb cparasitic c=1p
* pin and routing of the bias line
xw_iref iref 0 cparasitic c=50f
.ends iref_source
