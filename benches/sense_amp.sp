kiln_sense_amp bench: bitline levels, decision offset and read margin on the column's bitline
.include ../cells/kiln_pixel.sp
.include ../cells/kiln_sense_amp.sp
.include ../cells/kiln_strip.sp
.include ../cells/kiln_gate_gen.sp
.include iref_source.sp

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* reference, 0.7 vdd through the bench's source impedance
vvref vref_src 0 {0.7*vdd}
rvref vref_src vref 1k

* read clocks, one 20 ns read a cycle: precharge, then select and sense
vpre pre_src 0 pulse({vdd} 0 0 50p 50p 9.95n 20n)
rpre pre_src pre_b 1k
* select in cycles 0 to 3 only
vrsel rsel_src 0 pwl(0 0 10n 0 10.05n {vdd} 19.95n {vdd} 20n 0 30n 0 30.05n {vdd} 39.95n {vdd} 40n 0
+ 50n 0 50.05n {vdd} 59.95n {vdd} 60n 0 70n 0 70.05n {vdd} 79.95n {vdd} 80n 0)
rrsel rsel_src rsel 1k
vsae sae_src 0 pulse(0 {vdd} 15n 50p 50p 4.9n 20n)
rsae sae_src sae 1k

* storage node written during the precharge clock
vwr wr_src 0 pulse(0 {vdd} 1n 50p 50p 7n 20n)
rwr wr_src wr 1k
vwrb wrb_src 0 pulse({vdd} 0 1n 50p 50p 7n 20n)
rwrb wrb_src wr_b 1k
* cycles 0 to 3: empty, hit, empty drooped 300 mV, hit risen 100 mV
vlevel level_src 0 pwl(
+ 0n {vdd} 19.9n {vdd}
+ 20n 0 39.9n 0
+ 40n {vdd-0.3} 59.9n {vdd-0.3}
+ 60n 0.1 79.9n 0.1
+ 80n {vdd} 700n {vdd}
+ )
rlevel level_src level 1k
xwn level wr mem vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwp level wr_b mem vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pixel storage and select, the pixel's own sizes
xcm mem vss cap_cmim w=8u l=6u
xsel mem rsel bl vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* The sense amplifier is the drawn strip's, so the bitline carries its extracted wiring and
* pixels 0 to 3 idle with empty memories. The pixel under test stands in for pixel 4, and
* pixels 5 to 7 and the upper wire are as in the column.
vddhs vddh 0 {vddh}
vddb vddb 0 {vdd}
xiref iref vdd vddb iref_source
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k
xpin iref nsrc pdb vdd vss kiln_iref_pin
xvcas iref nsrc vss vcas vdd vddh vss kiln_vcas
voff off_src 0 {vddh}
roff off_src off_h 1k
varm arm_src 0 {vddh}
rarm arm_src arm_hb 1k
vidle idle_src 0 0
rvq idle_src vq 1k
rgate idle_src gate 1k
ridle idle_src rsel_idle 1k
* frame reset in the first 8 ns, before the first read
vrst rst_src 0 pwl(0 0 8n 0 8.1n {vdd})
rrst rst_src rst_b 1k
xstrip cath0 cath1 cath2 cath3 vq arm_hb off_h vcas gate rst_b rsel_idle rsel_idle rsel_idle rsel_idle
+ bl pre_b sae vref hit vdd vddh vss kiln_strip
xw_bl bl vss cparasitic c=18f
xsel5 bl rsel_idle mem5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcm5 mem5 vss cap_cmim w=8u l=6u
xrst5 mem5 rst_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel6 bl rsel_idle mem6 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcm6 mem6 vss cap_cmim w=8u l=6u
xrst6 mem6 rst_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel7 bl rsel_idle mem7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcm7 mem7 vss cap_cmim w=8u l=6u
xrst7 mem7 rst_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Cycles 4 to 34 set the bitline to vref -45 mV to +45 mV in 3 mV steps through a switch that opens
* 1 ns before sae. The select device cannot do it, because it cuts off near vdd minus its threshold.
vset set_src 0 pulse(0 {vdd} 90.5n 50p 50p 3.45n 20n)
rset set_src set 1k
vsetb setb_src 0 pulse({vdd} 0 90.5n 50p 50p 3.45n 20n)
rsetb setb_src set_b 1k
vbllevel bllevel_src 0 pwl(0 {0.7*vdd} 79.9n {0.7*vdd}
+ 80n {0.7*vdd-0.045} 99.9n {0.7*vdd-0.045}
+ 100n {0.7*vdd-0.042} 119.9n {0.7*vdd-0.042}
+ 120n {0.7*vdd-0.039} 139.9n {0.7*vdd-0.039}
+ 140n {0.7*vdd-0.036} 159.9n {0.7*vdd-0.036}
+ 160n {0.7*vdd-0.033} 179.9n {0.7*vdd-0.033}
+ 180n {0.7*vdd-0.030} 199.9n {0.7*vdd-0.030}
+ 200n {0.7*vdd-0.027} 219.9n {0.7*vdd-0.027}
+ 220n {0.7*vdd-0.024} 239.9n {0.7*vdd-0.024}
+ 240n {0.7*vdd-0.021} 259.9n {0.7*vdd-0.021}
+ 260n {0.7*vdd-0.018} 279.9n {0.7*vdd-0.018}
+ 280n {0.7*vdd-0.015} 299.9n {0.7*vdd-0.015}
+ 300n {0.7*vdd-0.012} 319.9n {0.7*vdd-0.012}
+ 320n {0.7*vdd-0.009} 339.9n {0.7*vdd-0.009}
+ 340n {0.7*vdd-0.006} 359.9n {0.7*vdd-0.006}
+ 360n {0.7*vdd-0.003} 379.9n {0.7*vdd-0.003}
+ 380n {0.7*vdd+0.000} 399.9n {0.7*vdd+0.000}
+ 400n {0.7*vdd+0.003} 419.9n {0.7*vdd+0.003}
+ 420n {0.7*vdd+0.006} 439.9n {0.7*vdd+0.006}
+ 440n {0.7*vdd+0.009} 459.9n {0.7*vdd+0.009}
+ 460n {0.7*vdd+0.012} 479.9n {0.7*vdd+0.012}
+ 480n {0.7*vdd+0.015} 499.9n {0.7*vdd+0.015}
+ 500n {0.7*vdd+0.018} 519.9n {0.7*vdd+0.018}
+ 520n {0.7*vdd+0.021} 539.9n {0.7*vdd+0.021}
+ 540n {0.7*vdd+0.024} 559.9n {0.7*vdd+0.024}
+ 560n {0.7*vdd+0.027} 579.9n {0.7*vdd+0.027}
+ 580n {0.7*vdd+0.030} 599.9n {0.7*vdd+0.030}
+ 600n {0.7*vdd+0.033} 619.9n {0.7*vdd+0.033}
+ 620n {0.7*vdd+0.036} 639.9n {0.7*vdd+0.036}
+ 640n {0.7*vdd+0.039} 659.9n {0.7*vdd+0.039}
+ 660n {0.7*vdd+0.042} 679.9n {0.7*vdd+0.042}
+ 680n {0.7*vdd+0.045} 699.9n {0.7*vdd+0.045}
+ )
rbllevel bllevel_src bllevel 1k
xsn bllevel set bl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp bllevel set_b bl vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u


* next stage: a logic input
xln hit_b hit vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp hit_b hit vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchit hit vss cparasitic c=5f

.csparam vdd_now = {vdd}

.save v(bl) v(vref) v(hit) v(sae) v(mem)
.tran 50p 700n

.control
run
let half = vdd_now / 2

* bitline level just before sae, against vref, and the decision latched on hit
let ncyc = 35
let dv = vector(ncyc)
let dec = vector(ncyc)
let k = 0
while k lt ncyc
  let tb = k*20n + 14.9n
  let th = k*20n + 19.5n
  meas tran blk find v(bl) at=$&tb
  meas tran vrk find v(vref) at=$&tb
  meas tran hk find v(hit) at=$&th
  let dv[k] = blk - vrk
  let dec[k] = hk gt half
  let k = k + 1
end

* main cases must decide empty, hit, empty, hit
let errors = dec[0] + (1 - dec[1]) + dec[2] + (1 - dec[3])

* offset: first swept level that reads empty after one that reads hit
let offset = 1
let found = 0
let k = 5
while k lt ncyc
  if found eq 0
    if dec[k] eq 0
      if dec[k-1] eq 1
        let offset = (dv[k] + dv[k-1]) / 2
        let step = dv[k] - dv[k-1]
        let found = 1
      end
    end
  end
  let k = k + 1
end
let bracket = found * (dec[4] eq 1) * (dec[ncyc-1] eq 0)

let bl_empty = dv[2] + 0.7*vdd_now
let bl_hit = dv[3] + 0.7*vdd_now
let margin_empty = dv[2] - offset
let margin_hit = offset - dv[3]
let margin = margin_empty
if margin_hit lt margin
  let margin = margin_hit
end

meas tran decide_time trig v(sae) val=$&half rise=4 targ v(hit) val=$&half td=60n rise=1

echo "bl_empty_droop_v = $&bl_empty"
echo "bl_hit_risen_v = $&bl_hit"
echo "decision_errors = $&errors"
echo "offset_bracketed = $&bracket"
let offset_mv = offset * 1000
let step_mv = step * 1000
let margin_empty_mv = margin_empty * 1000
let margin_hit_mv = margin_hit * 1000
let margin_mv = margin * 1000
let decide_ns = decide_time * 1e9
echo "offset_mv = $&offset_mv"
echo "offset_step_mv = $&step_mv"
echo "margin_empty_mv = $&margin_empty_mv"
echo "margin_hit_mv = $&margin_hit_mv"
echo "margin_mv = $&margin_mv"
echo "decide_ns = $&decide_ns"
.endc
.end
