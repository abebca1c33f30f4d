phase generator: dead time, width balance and complement skew under transmission-gate loads

.param tclk = 9.765625u
.param thalf = {tclk/2}
.csparam vsup = {vdd}

* SUPPLY AND SOURCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clks 0 pulse(0 {vdd} 1u 2n 2n {thalf - 2n} {tclk})
rclk clks clk 100
* bq toggles 3 ns after each falling clk edge, as the retimed decision does
vbq bqs 0 pulse(0 {vdd} {1u + thalf + 3n} 2n 2n {tclk - 2n} {2*tclk})
rbq bqs bq 1k
vtg tgs 0 {vcm}
rtg tgs tg 1k

xdut clk bq p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b vdd vss phasegen

* TRANSMISSION GATE LOADS
xn1 tg p1 tg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xp1 tg p1b tg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
xn2 tg p2 tg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xp2 tg p2b tg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xn3 tg p2b1 tg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xp3 tg p2b1b tg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xn4 tg p2b0 tg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xp4 tg p2b0b tg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* WIRE
cw1 p1 0 20f
cw2 p1b 0 20f
cw3 p2 0 20f
cw4 p2b 0 20f
cw5 p2b1 0 20f
cw6 p2b1b 0 20f
cw7 p2b0 0 20f
cw8 p2b0b 0 20f

* Tight truncation-error control keeps the edge times within a few tens of picoseconds.
.option trtol=1

.control
set num_threads=1
save v(p1) v(p1b) v(p2) v(p2b) v(p2b1) v(p2b1b) v(p2b0) v(p2b0b) i(vvdd)
tran 1n 40u
let half = vsup/2
let t = 9.765625u
let tr1 = 1u + t - 100n
let tf1 = tr1 + t/2
let tr2 = tr1 + t
let tf2 = tf1 + t
let tr3 = tr2 + t

* MAIN PHASES
meas tran p2_fall1 when v(p2)=half fall=1 from=tr1
meas tran p2b_rise1 when v(p2b)=half rise=1 from=tr1
meas tran p1_rise1 when v(p1)=half rise=1 from=tr1
meas tran p1b_fall1 when v(p1b)=half fall=1 from=tr1
meas tran p1_fall1 when v(p1)=half fall=1 from=tf1
meas tran p1b_rise1 when v(p1b)=half rise=1 from=tf1
meas tran p2_rise1 when v(p2)=half rise=1 from=tf1
meas tran p2b_fall1 when v(p2b)=half fall=1 from=tf1
meas tran p2_fall2 when v(p2)=half fall=1 from=tr2
meas tran p2b_rise2 when v(p2b)=half rise=1 from=tr2

* DAC PHASES
* bq is low in the second phi2 and high in the third.
meas tran b0_rise when v(p2b0)=half rise=1 from=tf1
meas tran b0b_fall when v(p2b0b)=half fall=1 from=tf1
meas tran b0_fall when v(p2b0)=half fall=1 from=tr2
meas tran b0b_rise when v(p2b0b)=half rise=1 from=tr2
meas tran p1_rise2 when v(p1)=half rise=1 from=tr2
meas tran p1_fall2 when v(p1)=half fall=1 from=tf2
meas tran b1_rise when v(p2b1)=half rise=1 from=tf2
meas tran b1b_fall when v(p2b1b)=half fall=1 from=tf2
meas tran b1_fall when v(p2b1)=half fall=1 from=tr3
meas tran b1b_rise when v(p2b1b)=half rise=1 from=tr3
meas tran p1_rise3 when v(p1)=half rise=1 from=tr3
meas tran idd avg i(vvdd) from=tr1 to=tr2

* FIGURES
let dead_rise_ns = (p1_rise1 - p2_fall1)*1e9
let dead_fall_ns = (p2_rise1 - p1_fall1)*1e9
let width1 = p1_fall1 - p1_rise1
let width2 = p2_fall2 - p2_rise1
let width_mismatch_pct = abs(width1 - width2)/(t/2)*100
let dac_dead_rise_ns = min(vecmin(p1_rise2 - b0_fall), vecmin(p1_rise3 - b1_fall))*1e9
let dac_dead_fall_ns = min(vecmin(b0_rise - p1_fall1), vecmin(b1_rise - p1_fall2))*1e9
let sk1 = max(abs(p1_rise1 - p1b_fall1), abs(p1_fall1 - p1b_rise1))
let sk2 = max(abs(p2_rise1 - p2b_fall1), abs(p2_fall1 - p2b_rise1))
let sk3 = max(abs(b0_rise - b0b_fall), abs(b0_fall - b0b_rise))
let sk4 = max(abs(b1_rise - b1b_fall), abs(b1_fall - b1b_rise))
let skew_ns = max(max(sk1, sk2), max(sk3, sk4))*1e9
let idd_ua = -idd*1e6
let power_uw = idd_ua*vsup
print dead_rise_ns dead_fall_ns width_mismatch_pct dac_dead_rise_ns dac_dead_fall_ns skew_ns idd_ua power_uw
.endc
.end
