kiln-gate switched logic: delay of ten kit inverters at vdd less the edge droop of vdd_sw, against vdd
.include $ROOT/build/logic/sg13g2_stdcell.spice

* droop: the power_switch bench's worst edge droop (35 mV at ss_cold), rounded up
.param droop=0.04

vnom vnom 0 {vdd}
vlow vlow 0 {vdd-droop}

* one input edge for both chains, each squared up by an inverter on its own rail
vin in_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 10n 20n)
rin in_s in 200
xsn an in vnom 0 sg13g2_inv_1
xsl bn in vlow 0 sg13g2_inv_1

* chain on vdd
xa1 a1 an vnom 0 sg13g2_inv_1
xa2 a2 a1 vnom 0 sg13g2_inv_1
xa3 a3 a2 vnom 0 sg13g2_inv_1
xa4 a4 a3 vnom 0 sg13g2_inv_1
xa5 a5 a4 vnom 0 sg13g2_inv_1
xa6 a6 a5 vnom 0 sg13g2_inv_1
xa7 a7 a6 vnom 0 sg13g2_inv_1
xa8 a8 a7 vnom 0 sg13g2_inv_1
xa9 a9 a8 vnom 0 sg13g2_inv_1
xa10 a10 a9 vnom 0 sg13g2_inv_1
xaload aload a10 vnom 0 sg13g2_inv_1

* chain on vdd less the droop
xb1 b1 bn vlow 0 sg13g2_inv_1
xb2 b2 b1 vlow 0 sg13g2_inv_1
xb3 b3 b2 vlow 0 sg13g2_inv_1
xb4 b4 b3 vlow 0 sg13g2_inv_1
xb5 b5 b4 vlow 0 sg13g2_inv_1
xb6 b6 b5 vlow 0 sg13g2_inv_1
xb7 b7 b6 vlow 0 sg13g2_inv_1
xb8 b8 b7 vlow 0 sg13g2_inv_1
xb9 b9 b8 vlow 0 sg13g2_inv_1
xb10 b10 b9 vlow 0 sg13g2_inv_1
xbload bload b10 vlow 0 sg13g2_inv_1

.tran 5p 40n
.save v(an) v(a10) v(bn) v(b10)

* each edge of the chain at its rail's half level; the derate is the slower edge's
.meas tran a_rise trig v(an) val={vdd/2} rise=1 targ v(a10) val={vdd/2} rise=1
.meas tran a_fall trig v(an) val={vdd/2} fall=1 targ v(a10) val={vdd/2} fall=1
.meas tran b_rise trig v(bn) val={(vdd-droop)/2} rise=1 targ v(b10) val={(vdd-droop)/2} rise=1
.meas tran b_fall trig v(bn) val={(vdd-droop)/2} fall=1 targ v(b10) val={(vdd-droop)/2} fall=1
.meas tran chain_rise_ps param='a_rise*1e12'
.meas tran chain_fall_ps param='a_fall*1e12'
.meas tran derate_rise_pct param='(b_rise/a_rise-1)*100'
.meas tran derate_fall_pct param='(b_fall/a_fall-1)*100'
.meas tran droop_derate_pct param='-min(-derate_rise_pct,-derate_fall_pct)'
.end
