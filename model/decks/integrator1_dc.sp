first integrator at DC in phi1 with the reset asserted: input and DAC strings, offset
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice
.include @ROOT@/benches/integrator1_fixture.spice
.include @NODESET@
.csparam vcm_level={vcm}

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

* CLOCK AND DAC BIT, HELD
vclk clksrc 0 {vdd}
rclk clksrc clk 50
vbq bqsrc 0 {vdd}
rbq bqsrc bq 1k

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

* SWITCHES
* In reset the virtual grounds sit near vdd/2, where the switches of the slow
* corner conduct far worse than at common mode. Each resistance is therefore
* its resistor string plus its branch's dump switch, which has the phase
* switches' size and sits near common mode as they do in operation. phi1
* joins the DAC strings through theirs.

.control
set num_threads=1
* The DAC resistance comes from differences of sub-microampere currents, so
* the .op is converged far below the default tolerances.
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* INPUTS APART
op
let rin_p_drop = v(inp) - v(xint1.ip)
let rin_n_drop = v(inn) - v(xint1.in)
let rin_p_current = -i(vip)
let rin_n_current = -i(vin)
let dump_vrefp = v(vrefp)
let dump_vrefn = v(vrefn)
let dump_da = v(xint1.da)
let dump_db = v(xint1.db)
let dump_ip = -i(vrp)
let dump_in = i(vrn)
let dump_vgp = v(xint1.vgp)
let dump_vgn = v(xint1.vgn)
print rin_p_drop rin_n_drop rin_p_current rin_n_current
print dump_vrefp dump_vrefn dump_da dump_db dump_ip dump_in dump_vgp dump_vgn

* INPUTS AT COMMON MODE
alter vip dc = $&vcm_level
alter vin dc = $&vcm_level
op
let offset_x1p = v(x1p)
let offset_x1n = v(x1n)
let offset_vgp = v(xint1.vgp)
let offset_vgn = v(xint1.vgn)
let offset_vdd = v(vdd)
print offset_x1p offset_x1n offset_vgp offset_vgn offset_vdd

.endc
.end
