first integrator with its switches clocked and the DAC bit toggling, inputs at zero: the step in x1 at each phase edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice
.include @ROOT@/benches/integrator1_fixture.spice
.include @NODESET@

* CLOCK AND DAC BIT
* As in the phase generator deck, bq toggles 3 ns after each falling CLK edge,
* so the phi2 pulses alternate between the b1 and b0 branches and x1 stays
* within one DAC step of zero. The reset opens halfway through the first
* phi1, when no differential current flows.
.param tclk=9.765625u
.param thalf={tclk/2}
vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n {thalf - 2n} {tclk})
rclk clksrc clk 50
vbq bqsrc 0 pulse(0 {vdd} {1u + thalf + 3n} 2n 2n {tclk - 2n} {2*tclk})
rbq bqsrc bq 1k

* SUPPLY, RESETS AND TRIM CODE 0
vsup vdd 0 {vdd}
ven en 0 {vdd}
vrst rstsrc 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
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

* REFERENCES AND INPUTS AT COMMON MODE
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100
vip inpsrc 0 {vcm}
rip inpsrc inp 10k
vin innsrc 0 {vcm}
rin innsrc inn 10k

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

.control
set num_threads=1
save x1p x1n p1 p2 p2b1 p2b0
tran 20n 88u
let x1 = v(x1p) - v(x1n)
set filetype=ascii
write integrator1_edges.raw x1 p1 p2 p2b1 p2b0
.endc
.end
