* SUPPLIES AND REFERENCES
vsup vddsrc 0 {vdd}
rsup vddsrc vdd 1
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100

* INPUT THROUGH THE 10K SOURCES
* The input starts at vin and moves by vstep at tstep, with a 2 ns edge.
vip inpsrc 0 pwl(0 {vcm + vin/2} {tstep} {vcm + vin/2} {tstep + 2n} {vcm + (vin + vstep)/2})
rip inpsrc inp 10k
vin innsrc 0 pwl(0 {vcm - vin/2} {tstep} {vcm - vin/2} {tstep + 2n} {vcm - (vin + vstep)/2})
rin innsrc inn 10k

* CLOCK, ENABLE AND TRIM
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {period/2 - 2n} {period})
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren ensrc en 1k
vtrim trimsrc 0 0
rt5 trimsrc trim5 1k
rt4 trimsrc trim4 1k
rt3 trimsrc trim3 1k
rt2 trimsrc trim2 1k
rt1 trimsrc trim1 1k
rt0 trimsrc trim0 1k

* TIME-STEP MARKS
* Breakpoints 0.2 to 128 ns after every clock edge keep ngspice's steps short
* through the clock ramp, the comparator's latch and the flip-flops. With 7 ns
* steps over the latch the trapezoidal rule rang and flipped a few decisions,
* at ff the flip-flops missed captures, and one 1 ns step across the ramp set
* the reset flop with clean inputs. Pulse sources are used because ngspice
* sets a breakpoint at each of their corners in every period. A repeating PWL
* from time 0 dropped its marks at some rising edges. The sources drive
* resistors alone and touch no circuit node.
vmark1 mark1 0 pulse(0 1 0.2n 0.8n 0.8n {period/2 - 0.8n} {period})  $ 0.2 and 1 ns
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 2n 1n 1n {period/2 - 1n} {period})  $ 2 and 3 ns
rmark2 mark2 0 1k
vmark3 mark3 0 pulse(0 1 4n 4n 4n {period/2 - 4n} {period})  $ 4 and 8 ns
rmark3 mark3 0 1k
vmark4 mark4 0 pulse(0 1 16n 16n 16n {period/2 - 16n} {period})  $ 16 and 32 ns
rmark4 mark4 0 1k
vmark5 mark5 0 pulse(0 1 64n 64n 64n {period/2 - 64n} {period})  $ 64 and 128 ns
rmark5 mark5 0 1k

* MACRO AND ITS LOAD
xdut vdd 0 vrefp vrefn inp inn clk en trim5 trim4 trim3 trim2 trim1 trim0 dout keisrmod
xload clk dout 0 0 vdd vdd qout sky130_fd_sc_hd__dfxtp_1
cwout dout 0 20f
