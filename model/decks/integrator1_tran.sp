first integrator released from reset in phi1: integrating capacitance and clipping level
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice
.include @ROOT@/benches/integrator1_fixture.spice
.include @NODESET@

* SCHEDULE
* Reset opens at 1 us. Until 25 us the inputs sit 50 mV either side of the
* reset level of the virtual grounds, so only a differential current flows and
* x1 ramps through about 80 mV. Then full scale about vcm drives x1 into
* clipping, positive until 150 us and negative until 300 us. Once clipped, x1
* still creeps towards the rails as the virtual grounds follow the inputs with
* R*Cint near 25 us, so each polarity is held for about four of those.
.param vgcm=@VG_CM@
.param vfull={vcm + 0.6}
.param vzero={vcm - 0.6}

* SUPPLY, RESETS AND TRIM CODE 0
vsup vdd 0 {vdd}
ven en 0 {vdd}
vrst rstsrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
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
vip inpsrc 0 pwl(0 {vgcm + 0.05} 25u {vgcm + 0.05} 25.002u {vfull} 150u {vfull} 150.002u {vzero})
rip inpsrc inp 10k
vin innsrc 0 pwl(0 {vgcm - 0.05} 25u {vgcm - 0.05} 25.002u {vzero} 150u {vzero} 150.002u {vfull})
rin innsrc inn 10k

* PHI1 HELD
vclk clksrc 0 {vdd}
rclk clksrc clk 50
vbq bqsrc 0 {vdd}
rbq bqsrc bq 1k

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

.control
set num_threads=1
save x1p x1n vip#branch vin#branch
tran 100n 300u 0 100n
let x1 = v(x1p) - v(x1n)
let current = i(vin) - i(vip)
set filetype=ascii
write integrator1_tran.raw x1 current
.endc
.end
