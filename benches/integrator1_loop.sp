first integrator loop gain in each held phase, Tian's method between od and out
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
vip inpraw 0 {vcm}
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

* PROBES BETWEEN THE OUTPUT-STAGE DRAINS AND THE LOADED OUTPUTS
vprp x1p odp dc 0 ac 0
vprn x1n odn dc 0 ac 0
iprp 0 x1p dc 0 ac 0
iprn 0 x1n dc 0 ac 0

.control
set num_threads=1
save x1p x1n vdd vprp#branch vprn#branch
* PHI1 HELD
op
let out_cm_v = (v(x1p)+v(x1n))/2
let out_diff_v = v(x1p)-v(x1n)
let low = v(x1p)*(v(x1p) lt v(x1n)) + v(x1n)*(v(x1p) ge v(x1n))
let high = v(x1p)*(v(x1p) gt v(x1n)) + v(x1n)*(v(x1p) le v(x1n))
let rail_margin_v = low*(low lt v(vdd) - high) + (v(vdd) - high)*(low ge v(vdd) - high)
print out_cm_v out_diff_v rail_margin_v
let railcount = (rail_margin_v lt 0.2)
set railed = "$&railcount"

* DIFFERENTIAL LOOP, PHI1
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 0.01 100meg
let vfwd = (v(x1p) - v(x1n))/2
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 40 0.01 100meg
let iamp = (i(vprp) - i(vprn))/2
let tv = (1 - ac1.vfwd)/ac1.vfwd
let ti = iamp/(1 - iamp)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loop)
let gph = 180/pi*cph(loop)
let f = real(frequency)
let n = length(gdb)
let k = 0
let hit = -1
while k lt n - 1
  if gdb[k] ge 0 and gdb[k+1] lt 0
    let hit = k
  end
  let k = k + 1
end
if hit ge 0 and $railed = 0
  let x = gdb[hit]/(gdb[hit] - gdb[hit+1])
  let unity_gain_hz = exp(ln(f[hit]) + x*(ln(f[hit+1]) - ln(f[hit])))
  let pm = 180 + gph[hit] + x*(gph[hit+1] - gph[hit])
  let phase_margin_deg = pm - 360*floor((pm + 180)/360)
  print phase_margin_deg unity_gain_hz
end

* COMMON-MODE LOOP, PHI1
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 0.01 100meg
let vfwd = (v(x1p) + v(x1n))/2
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 40 0.01 100meg
let iamp = (i(vprp) + i(vprn))/2
let tv = (1 - ac3.vfwd)/ac3.vfwd
let ti = iamp/(1 - iamp)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loop)
let gph = 180/pi*cph(loop)
let f = real(frequency)
let n = length(gdb)
let k = 0
let hit = -1
while k lt n - 1
  if gdb[k] ge 0 and gdb[k+1] lt 0
    let hit = k
  end
  let k = k + 1
end
if hit ge 0 and $railed = 0
  let x = gdb[hit]/(gdb[hit] - gdb[hit+1])
  let cmfb_unity_gain_hz = exp(ln(f[hit]) + x*(ln(f[hit+1]) - ln(f[hit])))
  let pm = 180 + gph[hit] + x*(gph[hit+1] - gph[hit])
  let cmfb_phase_margin_deg = pm - 360*floor((pm + 180)/360)
  print cmfb_phase_margin_deg cmfb_unity_gain_hz
end

* PHI2 HELD
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter vclk dc = 0
op
let out_cm_v = (v(x1p)+v(x1n))/2
let out_diff_v = v(x1p)-v(x1n)
let low = v(x1p)*(v(x1p) lt v(x1n)) + v(x1n)*(v(x1p) ge v(x1n))
let high = v(x1p)*(v(x1p) gt v(x1n)) + v(x1n)*(v(x1p) le v(x1n))
let rail_margin_v = low*(low lt v(vdd) - high) + (v(vdd) - high)*(low ge v(vdd) - high)
print out_cm_v out_diff_v rail_margin_v
let railcount = (rail_margin_v lt 0.2)
set railed = "$&railcount"

* DIFFERENTIAL LOOP, PHI2
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 0.01 100meg
let vfwd = (v(x1p) - v(x1n))/2
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 40 0.01 100meg
let iamp = (i(vprp) - i(vprn))/2
let tv = (1 - ac5.vfwd)/ac5.vfwd
let ti = iamp/(1 - iamp)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loop)
let gph = 180/pi*cph(loop)
let f = real(frequency)
let n = length(gdb)
let k = 0
let hit = -1
while k lt n - 1
  if gdb[k] ge 0 and gdb[k+1] lt 0
    let hit = k
  end
  let k = k + 1
end
if hit ge 0 and $railed = 0
  let x = gdb[hit]/(gdb[hit] - gdb[hit+1])
  let unity_gain_hz = exp(ln(f[hit]) + x*(ln(f[hit+1]) - ln(f[hit])))
  let pm = 180 + gph[hit] + x*(gph[hit+1] - gph[hit])
  let phase_margin_deg = pm - 360*floor((pm + 180)/360)
  print phase_margin_deg unity_gain_hz
end

* COMMON-MODE LOOP, PHI2
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 0.01 100meg
let vfwd = (v(x1p) + v(x1n))/2
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 40 0.01 100meg
let iamp = (i(vprp) + i(vprn))/2
let tv = (1 - ac7.vfwd)/ac7.vfwd
let ti = iamp/(1 - iamp)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gdb = db(loop)
let gph = 180/pi*cph(loop)
let f = real(frequency)
let n = length(gdb)
let k = 0
let hit = -1
while k lt n - 1
  if gdb[k] ge 0 and gdb[k+1] lt 0
    let hit = k
  end
  let k = k + 1
end
if hit ge 0 and $railed = 0
  let x = gdb[hit]/(gdb[hit] - gdb[hit+1])
  let cmfb_unity_gain_hz = exp(ln(f[hit]) + x*(ln(f[hit+1]) - ln(f[hit])))
  let pm = 180 + gph[hit] + x*(gph[hit+1] - gph[hit])
  let cmfb_phase_margin_deg = pm - 360*floor((pm + 180)/360)
  print cmfb_phase_margin_deg cmfb_unity_gain_hz
end
.endc
.end
