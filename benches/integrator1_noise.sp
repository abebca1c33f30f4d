first integrator input noise, .noise in each held phase
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include integrator1_fixture.spice

* OPERATING POINT
* Cint is open at DC, so in a held phase the first op-amp has no differential
* feedback, and a cold .op fell back to a transient op that left both outputs
* at vdd. A bench-only servo closes that loop below 1 uHz: it integrates x1
* on 1 F (1e12 Ohm across it for a DC path) and moves the inputs and the
* references against it, so
* the DC point has x1 at zero and nothing in the band is touched.
.nodeset v(xint1.vgp)=0.6 v(xint1.vgn)=0.6 v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.nodeset v(xbias.pg)=1.3 v(xbias.ng)=0.53 v(b)=1.6 v(bb)=0
.nodeset v(xint1.xop.tail)=1.1 v(xint1.xop.o1p)=0.8 v(xint1.xop.o1n)=0.8 v(xint1.xop.ncm)=0.6
gservo 0 servo x1p x1n 1u
cservo servo 0 1
rservo servo 0 1e12
.options rshunt=1e12

* SUPPLY, REFERENCES AND INPUTS AT COMMON MODE
* With the references at common mode and trim code 0 nothing but the resistors
* sets the virtual grounds, so the held-phase operating point stays off the rails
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
vrp vrefpraw 0 {vcm}
esrp vrefpsrc vrefpraw servo 0 -0.5
rrp vrefpsrc vrefp 100
vrn vrefnraw 0 {vcm}
esrn vrefnsrc vrefnraw servo 0 0.5
rrn vrefnsrc vrefn 100
vip inpraw 0 dc {vcm} ac 1
esip inpsrc inpraw servo 0 -0.5
rip inpsrc inp 10k
vin innraw 0 {vcm}
esin innsrc innraw servo 0 0.5
rin innsrc inn 10k

* HELD PHASE
vclk clksrc 0 {vdd}
rclk clksrc clk 50
vbq bqsrc 0 0
rbq bqsrc bq 1k

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

.control
set num_threads=1
set noaskquit

* PHI1
op
let railp = v(x1p) * (v(x1p) lt v(vdd) - v(x1p)) + (v(vdd) - v(x1p)) * (v(x1p) ge v(vdd) - v(x1p))
let railn = v(x1n) * (v(x1n) lt v(vdd) - v(x1n)) + (v(vdd) - v(x1n)) * (v(x1n) ge v(vdd) - v(x1n))
let rail1 = railp * (railp lt railn) + railn * (railp ge railn)
set rail1 = "$&rail1"
let out_cm_phi1_v = (v(x1p) + v(x1n)) / 2
let out_diff_phi1_v = v(x1p) - v(x1n)
print out_cm_phi1_v out_diff_phi1_v
noise v(x1p, x1n) vip dec 20 0.4 250
setplot noise1
wrdata noise_phi1.dat onoise_spectrum
ac dec 20 0.4 250
let gain = mag(v(x1p) - v(x1n))
wrdata gain_phi1.dat gain

* PHI2
alter vclk dc = 0
op
let railp = v(x1p) * (v(x1p) lt v(vdd) - v(x1p)) + (v(vdd) - v(x1p)) * (v(x1p) ge v(vdd) - v(x1p))
let railn = v(x1n) * (v(x1n) lt v(vdd) - v(x1n)) + (v(vdd) - v(x1n)) * (v(x1n) ge v(vdd) - v(x1n))
let rail2 = railp * (railp lt railn) + railn * (railp ge railn)
set rail2 = "$&rail2"
let out_cm_phi2_v = (v(x1p) + v(x1n)) / 2
let out_diff_phi2_v = v(x1p) - v(x1n)
print out_cm_phi2_v out_diff_phi2_v
noise v(x1p, x1n) vip dec 20 0.4 250
setplot noise3
wrdata noise_phi2.dat onoise_spectrum

* RAIL CHECK
* A railed operating point makes the noise meaningless, so the spectra are
* withheld and the total cannot be formed
let rail_margin_v = $rail1 * ($rail1 lt $rail2) + $rail2 * ($rail1 ge $rail2)
print rail_margin_v
if rail_margin_v lt 0.2
  echo rail check failed: an output is within 0.2 V of a rail
  shell rm -f noise_phi1.dat noise_phi2.dat gain_phi1.dat
end
.endc
.end
