* sampler: decision offset of the sampling latch against its clock edge

.param dt=0
.include ../cells/kiln_sampler.sp

vdd vdd 0 {vdd}

* clock: the first edge loads q high with data high, the second edge decides
vclk clks 0 pwl(0 0 0.5n 0 0.56n {vdd} 1.5n {vdd} 1.56n 0 3n 0 3.06n {vdd})
rclk clks clk 1k

* data falls near the second edge, from a replica-sized inverter over the return wire
vdin dins 0 pwl(0 0 {2.9n+dt} 0 {2.96n+dt} {vdd})
rdin dins din 1k
xdn d din 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp d din vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwd d 0 cparasitic c=27f

xs d clk q vdd 0 kiln_sampler
* next stage: one flip-flop input of the logic
xwq q 0 cparasitic c=3f


.save v(d) v(clk) v(q) v(vdd)

* Bisection on the data edge: q low means the edge came before the decision.
.control
set lo = -150e-12
set hi = 150e-12
let k = 0
while k < 10
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alterparam dt = $midv
  reset
  tran 5p 4.5n
  meas tran qend find v(q) at=4.4n
  if qend > 0.6
    set hi = $midv
  else
    set lo = $midv
  end
  setplot const
  let k = k + 1
end
let mid = ($lo + $hi) / 2
set midv = "$&mid"
alterparam dt = $midv
reset
tran 5p 4.5n
let half = v(vdd)[0] / 2
meas tran td50 when v(d)=$&half fall=1
meas tran tc50 when v(clk)=$&half rise=2
let offset_ps = (td50 - tc50) * 1e12
print offset_ps
.endc

.end
