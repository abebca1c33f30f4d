first integrator start-up from EN low with the reset asserted, for the operating-point hints of one held state
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice
.include @ROOT@/benches/integrator1_fixture.spice

* SUPPLY, RESETS AND TRIM CODE 0
* The state reached here from EN low gives every other integrator deck its
* .nodeset hints. The reset shorts the virtual grounds together and the
* outputs together, so the virtual grounds' common mode settles through the
* resistors and Cint once the common-mode loop has set x1, not through the
* op-amp. It still moved 12 mV a microsecond at ss after 80 us and 0.87 mV
* after 240 us, so the run lasts 400 us. Nothing is clocked, so the step is
* allowed to grow to 500 ns, where the default limit was 20 ns.
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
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

* PHASE AND DAC BIT HELD
vclk clksrc 0 @CLOCK@
rclk clksrc clk 50
vbq bqsrc 0 @BIT@
rbq bqsrc bq 1k

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

.control
set num_threads=1
tran 100n 400u 399u 500n
set filetype=ascii
write @RAW@
.endc
.end
