first integrator at DC in phi2 with the reset asserted: DAC strings and input dump switch
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice
.include @ROOT@/benches/integrator1_fixture.spice
.include @NODESET@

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

* REFERENCES
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100

* INPUTS THROUGH THE 10K SOURCES
vip inpsrc 0 {vcm + 0.1}
rip inpsrc inp 10k
vin innsrc 0 {vcm - 0.1}
rin innsrc inn 10k

* PHI2 AND THE DAC BIT, HELD
vclk clksrc 0 0
rclk clksrc clk 50
vbq bqsrc 0 @BIT@
rbq bqsrc bq 1k

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

* SWITCHES
* phi2 joins the input strings through their dump switch, at common mode.

.control
set num_threads=1
* The DAC resistance comes from differences of sub-microampere currents, so
* the .op is converged far below the default tolerances.
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* INPUTS APART
op
let shunt_drop = v(xint1.ip) - v(xint1.in)
let shunt_current = -i(vip)
let shunt_return = i(vin)
let held_vrefp = v(vrefp)
let held_vrefn = v(vrefn)
let held_da = v(xint1.da)
let held_db = v(xint1.db)
let held_ip = -i(vrp)
let held_in = i(vrn)
let held_vgp = v(xint1.vgp)
let held_vgn = v(xint1.vgn)
print shunt_drop shunt_current shunt_return
print held_vrefp held_vrefn held_da held_db held_ip held_in held_vgp held_vgn
.endc
.end
