* FIRST INTEGRATOR IN A HELD PHASE
* Shared by the held-phase benches, which instantiate the integrator as xint1
* and set input_ac. The references and the inputs sit at common mode and the
* trim code is 0, so nothing but the resistors sets the virtual grounds.

* OPERATING POINT
* Cint is open at DC, so in a held phase the first op-amp has no differential
* feedback. A bench-only servo closes that loop near 20 uHz, far below the
* loop-gain sweep: it integrates x1 on 1 F and moves the inputs and the
* references against it. It is bounded to
* servo_limit of differential correction, because an unbounded servo let the
* .op at ss, 85 C settle on a runaway point with the servo at 2.6e5 V and x1
* held above the supply through junctions.
.param servo_limit=40m
.csparam servo_limit={servo_limit}
.nodeset v(xint1.vgp)=0.6 v(xint1.vgn)=0.6 v(x1p)=0.9 v(x1n)=0.9
.nodeset v(xint1.xop.tail)=1.1 v(xint1.xop.o1p)=0.8 v(xint1.xop.o1n)=0.8 v(xint1.xop.ncm)=0.6
gservo 0 servo x1p x1n 1n
cservo servo 0 1
rservo servo 0 1e12
bservo correction 0 v={servo_limit}*tanh(v(servo)/{servo_limit})
.options rshunt=1e12
.csparam vcm_level={vcm}

* SUPPLY, RESETS AND TRIM CODE 0
vsup vdd 0 {vdd}
ven en 0 {vdd}
vrst rstsrc 0 0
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
vrp vrefpraw 0 {vcm}
esrp vrefpsrc vrefpraw correction 0 -0.5
rrp vrefpsrc vrefp 100
vrn vrefnraw 0 {vcm}
esrn vrefnsrc vrefnraw correction 0 0.5
rrn vrefnsrc vrefn 100
vip inpraw 0 dc {vcm} ac {input_ac}
esip inpsrc inpraw correction 0 -0.5
rip inpsrc inp 10k
vin innraw 0 {vcm}
esin innsrc innraw correction 0 0.5
rin innsrc inn 10k

* HELD PHASE
* CLK high holds phi1; the deck drops it to hold phi2
vclk clksrc 0 {vdd}
rclk clksrc clk 50
vbq bqsrc 0 0
rbq bqsrc bq 1k
