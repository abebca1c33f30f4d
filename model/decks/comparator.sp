comparator behind the summer: trip points on a slow ramp up and down across zero
.include @HEADER@
.include @NETLIST@
.param period=9.765625u
.param gain={3.11/2.11} $ x2 difference for a summing-node difference, (Ra + Rb)/Ra

* SCHEDULE
* Decisions come on the rising edges at k periods. The first two, at -20 mV,
* clear q. From edge 2 the summing node ramps from low to high at edge
* 2 + count and back to low at edge 2 + 2*count.
.param low=@LOW@
.param high=@HIGH@
.param count=@COUNT@
.param step={(high - low)/count}

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {period/2 - 2n} {period})
rclk clksrc clk 1k

* TIME-STEP MARKS
* Corners 1 to 128 ns after each clock edge shorten the steps over the latch,
* where long trapezoidal steps ring and flip decisions. The source drives a
* resistor alone.
vmark mark 0 pwl(0 0 1n 1 2n 0 4n 1 8n 0 16n 1 32n 0 64n 1 128n 0 {period/2} 0 {period/2 + 1n} 1 {period/2 + 2n} 0 {period/2 + 4n} 1 {period/2 + 8n} 0 {period/2 + 16n} 1 {period/2 + 32n} 0 {period/2 + 64n} 1 {period/2 + 128n} 0 {period} 0) r=0
rmark mark 0 1k

* SUMMER INPUTS
vx1 dx1 0 {vdd/2}
rx1p dx1 x1p 1k
rx1n dx1 x1n 1k
vx2p dx2p 0 pwl(0 {vdd/2 - 10m*gain} {1.5*period} {vdd/2 - 10m*gain} {1.5*period + 2n} {vdd/2 + (low - step/2)*gain/2} {(2 + count)*period} {vdd/2 + high*gain/2} {(2 + 2*count)*period} {vdd/2 + low*gain/2})
vx2n dx2n 0 pwl(0 {vdd/2 + 10m*gain} {1.5*period} {vdd/2 + 10m*gain} {1.5*period + 2n} {vdd/2 - (low - step/2)*gain/2} {(2 + count)*period} {vdd/2 - high*gain/2} {(2 + 2*count)*period} {vdd/2 - low*gain/2})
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
save clksrc sump sumn q
let stop = (2.3 + 2*@COUNT@)*9.765625e-6
tran 100n $&stop 0 100n
let sum = v(sump) - v(sumn)
set filetype=ascii
write @RAW@ clksrc sum q
.endc
.end
