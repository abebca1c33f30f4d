second integrator with its bias, loaded by the summer and comparator: R2, C2, clipping and op-amp gain
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice

* SCHEDULE
* The reset opens at 1 us. Until 30 us x1 sits 50 mV either side of vdd/2,
* so x2 ramps through about 40 mV. Then 0.8 V either side drives x2 into
* clipping, positive until 430 us and negative until 930 us. R2*C2 is near
* 65 us, and each polarity is held long enough that x2 still clips with
* twice that.
.param xcm={vdd/2}
.param step=0.05
.param closed={vdd}
.param release=1u
.param drive=30u
.param flip=430u

* BENCH
ven en 0 {vdd}
.include @ROOT@/model/decks/integrator2_bench.spice
.include @NODESET@

.control
set num_threads=1

* RESET ASSERTED
* The R2 current is a few nanoamperes, so the .op is converged far below
* the default tolerances.
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
let reset_x2p = v(x2p)
let reset_x2n = v(x2n)
let reset_vgp = v(xint.vgp)
let reset_vgn = v(xint.vgn)
let r2_p_drop = v(x1p) - v(xint.vgp)
let r2_n_drop = v(x1n) - v(xint.vgn)
let r2_p_current = i(vap)
let r2_n_current = i(van)
print reset_x2p reset_x2n reset_vgp reset_vgn r2_p_drop r2_n_drop r2_p_current r2_n_current

* RELEASE, RAMP AND CLIPPING
option reltol=1e-4 abstol=1e-14 vntol=1e-7
save x2p x2n xint.vgp xint.vgn vap#branch van#branch
tran 200n 930u 0 200n
let x2 = v(x2p) - v(x2n)
let current = i(vap) - i(van)
set filetype=ascii
write integrator2.raw x2 current

* RESET OPEN, X1 AT COMMON MODE
* C2 is open at DC, so the differential point is held by symmetry alone, as in
* the loop bench. The closed reset is no place for this: the R2 current then
* enters the outputs through the switches, and the pins read no op-amp gain.
alterparam step = 0
alterparam closed = 0
reset
op
let open_x2p = v(x2p)
let open_x2n = v(x2n)
print open_x2p open_x2n
alter @vx1p[acmag] = 1
alter @vx1n[acmag] = 1
alter @vx1n[acphase] = 180
ac lin 1 10m 10m
let opamp2_gain = mag((v(x2p) - v(x2n))/(v(xint.vgp) - v(xint.vgn)))
print opamp2_gain
.endc
.end
