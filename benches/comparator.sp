comparator decision time at +1 mV and -1 mV behind the summer
.param period=9.765625u
.param gain=3.11/2.11 $ x2 needed for the summing-node difference, (Ra+Rb)/Ra

* SUPPLY
vsup vdd 0 dc {vdd}

* CLOCK
vclk dclk 0 pulse(0 {vdd} 1u 2n 2n {period/2-2n} {period})
rclk dclk clk 1k

* SUMMER INPUTS
* The first decision at -20 mV clears q, so the +1 mV decision must set it and the -1 mV one clear it again.
vx1 dx1 0 dc {vdd/2}
rx1p dx1 x1p 1k
rx1n dx1 x1n 1k
vx2p dx2p 0 pwl(0 {vdd/2-10m*gain} 5u {vdd/2-10m*gain} 5.01u {vdd/2+0.5m*gain} 15u {vdd/2+0.5m*gain} 15.01u {vdd/2-0.5m*gain})
vx2n dx2n 0 pwl(0 {vdd/2+10m*gain} 5u {vdd/2+10m*gain} 5.01u {vdd/2-0.5m*gain} 15u {vdd/2-0.5m*gain} 15.01u {vdd/2+0.5m*gain})
rx2p dx2p x2p 1k
rx2n dx2n x2n 1k
xsum x1p x1n x2p x2n sump sumn 0 summer

* COMPARATOR
xcmp sump sumn clk q qb vdd 0 comparator
cq q 0 5f $ flip-flop D input and wire
cqb qb 0 3f $ wire

.control
set num_threads=1
* At the default reltol the solver error on the latch nodes exceeds 1 mV, and the decision follows it.
option reltol=1e-5 vntol=1e-8
tran 1n 25.5u
let vtop = v(vdd)[0]
let qhigh = 0.9*vtop
let qlow = 0.1*vtop
let half = vtop/2
let sum_diff = v(sump)-v(sumn)

* DECISION EDGES
meas tran edge_set when v(clk)=$&half rise=2
meas tran edge_clear when v(clk)=$&half rise=3
meas tran input_set find sum_diff at=$&edge_set
meas tran input_clear find sum_diff at=$&edge_clear
meas tran q_before find v(q) at=$&edge_set
meas tran q_set when v(q)=$&qhigh rise=1 td=$&edge_set
meas tran q_clear when v(q)=$&qlow fall=1 td=$&edge_clear
let t_hold_set = edge_set + 5u
let t_hold_clear = edge_clear + 4.5u
meas tran q_hold_set find v(q) at=$&t_hold_set
meas tran q_hold_clear find v(q) at=$&t_hold_clear

* CHECKS
let ok = 1
if q_before > qlow
  let ok = 0
end
if q_hold_set < qhigh
  let ok = 0
end
if q_hold_clear > qlow
  let ok = 0
end
if input_set < 0.9m
  let ok = 0
end
if input_clear > -0.9m
  let ok = 0
end
let decision_set_ns = (q_set - edge_set)*1e9
let decision_clear_ns = (q_clear - edge_clear)*1e9
let decision_ns = decision_set_ns
if decision_clear_ns > decision_set_ns
  let decision_ns = decision_clear_ns
end
if ok > 0
  print decision_ns
end
.endc
.end
