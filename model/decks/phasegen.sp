phase generator driving the first integrator's switches, bq toggling
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice
.include @ROOT@/benches/integrator1_fixture.spice
.include @NODESET@

* CLOCK AND DAC BIT
* bq toggles 3 ns after each falling CLK edge, as the retimed decision does,
* so the phi2 pulses alternate between the b1 and b0 branches. Both start
* low, in the held state whose start-up gives the .nodeset hints.
.param tclk=9.765625u
.param thalf={tclk/2}
vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n {thalf - 2n} {tclk})
rclk clksrc clk 50
vbq bqsrc 0 pulse(0 {vdd} {1u + thalf + 3n} 2n 2n {tclk - 2n} {2*tclk})
rbq bqsrc bq 1k

* SUPPLY, RESETS AND TRIM CODE 0
vsup vdd 0 {vdd}
ven en 0 {vdd}
vrst rstsrc 0 {vdd}
rrst rstsrc rst 1k
vrst2 rst2src 0 {vdd}
rrst2 rst2src rst2 1k
vtrim tsrc 0 0
rt5 tsrc t5 1k
rt4 tsrc t4 1k
rt3 tsrc t3 1k
rt2 tsrc t2 1k
rt1 tsrc t1 1k
rt0 tsrc t0 1k

* REFERENCES AND INPUTS
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100
vip inpsrc 0 {vcm + 0.1}
rip inpsrc inp 10k
vin innsrc 0 {vcm - 0.1}
rin innsrc inn 10k

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

* Steps of at most 5 ns and tight truncation-error control hold the edges to
* a fraction of a nanosecond. With 20 ns steps they wandered by 0.6 ns at ss.
.option trtol=1

.control
set num_threads=1
save p1 p2 p2b1 p2b0 clk bq
tran 5n 31u
set filetype=ascii
write phasegen.raw p1 p2 p2b1 p2b0 clk bq
.endc
.end
