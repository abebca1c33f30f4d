first integrator held in reset from a latched start, output and virtual-ground common mode
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include integrator1_fixture.spice

.param period=9.765625u
.param ten=2u
.csparam vsup={vdd}

* SUPPLY AND REFERENCES
vsup vddsrc 0 {vdd}
rsup vddsrc vdd 1
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100

* INPUTS AT COMMON MODE THROUGH THE 10K SOURCE
vip inpsrc 0 {vcm}
rip inpsrc inp 10k
vin innsrc 0 {vcm}
rin innsrc inn 10k

* CLOCK, ENABLE, RESETS AND TRIM CODE 0
* Both resets stay closed for the whole run, and DOUT is low, as the control
* logic holds them before release.
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {period/2 - 2n} {period})
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren ensrc en 1k
vrst rstsrc 0 {vdd}
rrst rstsrc rst 1k
vrst2 rst2src 0 {vdd}
rrst2 rst2src rst2 1k
vbq bqsrc 0 0
rbq bqsrc bq 1k
vtrim tsrc 0 0
rt5 tsrc t5 1k
rt4 tsrc t4 1k
rt3 tsrc t3 1k
rt2 tsrc t2 1k
rt1 tsrc t1 1k
rt0 tsrc t0 1k

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

* LATCHED START
* Both outputs and both virtual grounds at the supply, the state that a
* unity-gain reset can hold once the input pair is cut off
.ic v(x1p)={vdd} v(x1n)={vdd} v(xint1.vgp)={vdd} v(xint1.vgn)={vdd}

.save v(x1p) v(x1n) v(xint1.vgp) v(xint1.vgn) v(ibop1)
.options klu
.control
set num_threads=1
tran 20n 156.25u

* WINDOW
* The sixteenth period, with the reset still closed. From this start the
* virtual grounds discharge through the resistors before the input pair
* conducts, which takes about ten periods at ss.
let supply_v = vsup
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(xint1.vgp) + v(xint1.vgn))/2
meas tran x1_cm_avg avg x1_cm from=146.484375u to=156.25u
meas tran vg_cm_avg avg vg_cm from=146.484375u to=156.25u

* FIGURES
* The output common mode is compared with vdd/2, where the common-mode loop
* puts it
let x1_cm_v = x1_cm_avg
let x1_cm_error_v = x1_cm_avg - supply_v/2
let vg_cm_v = vg_cm_avg
print x1_cm_v x1_cm_error_v vg_cm_v
.endc

.end
