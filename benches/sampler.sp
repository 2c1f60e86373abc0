* sampler: decision offset and resolution time of the sampling latch

.param dt=0
.include ../cells/kiln_sampler.sp

vdd vdd 0 {vdd}

* clock through 200 Ohm: the first edge loads q high with data high, the second edge decides
vclk clks 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 3n 0 3.1n {vdd})
rclk clks clk 200
xwc clk 0 cparasitic c=10f

* Data falls near the second edge, through the replica's output buffer and the return wire.
* The offset is taken at the buffer's input, where the replica's sense inverter sits.
vdin dins 0 pwl(0 {vdd} {2.9n+dt} {vdd} {3.0n+dt} 0)
rdin dins din 200
xd1n dmid din 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p dmid din vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n d dmid 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2p d dmid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwd d 0 cparasitic c=51f

xs d clk q vdd 0 kiln_sampler
* next stage: one flip-flop input of the logic
xwq q 0 cparasitic c=3f

.save v(din) v(d) v(clk) v(q) v(vdd) v(xs.na) v(xs.nb)

.control
* balance point by bisection on the data edge: q low means the edge came before the decision
set lo = -200e-12
set hi = 200e-12
let k = 0
while k < 14
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  alterparam dt = $midv
  reset
  tran 2p 5n
  meas tran qend find v(q) at=4.9n
  if qend > 0.6
    set hi = $midv
  else
    set lo = $midv
  end
  setplot const
  let k = k + 1
end
let balance = ($lo + $hi) / 2
set balancev = "$&balance"
alterparam dt = $balancev
reset
tran 2p 5n
let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
set halfv = "$&half"
set lowv = "$&low"
set highv = "$&high"
meas tran td50 when v(din)=$halfv fall=1
meas tran tpin50 when v(d)=$halfv fall=1
meas tran tc50 when v(clk)=$halfv rise=2
let offset_ps = (td50 - tc50) * 1e12
let pin_offset_ps = (tpin50 - tc50) * 1e12
print offset_ps pin_offset_ps
setplot const

* Resolution: clock edge to the later of q within 10% of vdd of its final rail and the latch
* outputs 90% of vdd apart, the data edge 1 ps and 10 ps either side of the balance point.
* The worst of the two sides is printed.
let resolve = vector(4)
let shifts = vector(4)
let shifts[0] = -1e-12
let shifts[1] = 1e-12
let shifts[2] = -10e-12
let shifts[3] = 10e-12
let k = 0
while k < 4
  let shifted = balance + shifts[k]
  set shiftedv = "$&shifted"
  alterparam dt = $shiftedv
  reset
  tran 1p 5n
  meas tran tclk when v(clk)=$halfv rise=2
  meas tran qfinal find v(q) at=4.9n
  let unsettled = (abs(v(q) - qfinal) gt $lowv) | (abs(v(xs.outp) - v(xs.outn)) lt $highv)
  let last = vecmax(unsettled * vector(length(time)))
  let settled = time[last + 1]
  let resolve[k] = (settled - tclk) * 1e12
  setplot const
  let k = k + 1
end
let resolve_1ps_ps = resolve[0]
if resolve[1] > resolve[0]
  let resolve_1ps_ps = resolve[1]
end
let resolve_10ps_ps = resolve[2]
if resolve[3] > resolve[2]
  let resolve_10ps_ps = resolve[3]
end
print resolve_1ps_ps
print resolve_10ps_ps
.endc

.end
