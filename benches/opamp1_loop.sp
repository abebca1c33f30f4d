opamp1 loop gain in its integrator, Tian's method
.include ../cells/integrator2.spice

* OP-AMP AND PROBES
xdut vgp vgn outp outn odp odn trimp trimn ibop1 vdd 0 opamp1
vprp outp odp dc 0 ac 0
vprn outn odn dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0

* WIRE ESTIMATES OF THE OP-AMP SCHEMATIC
* The drawn op-amp carries its own wiring once extracted; its schematic,
* simulated here, gets these instead
cwtrimp trimp 0 10f
cwtrimn trimn 0 10f
cwo1p xdut.o1p 0 5f
cwo1n xdut.o1n 0 5f
cwtail xdut.tail 0 5f
cwncm xdut.ncm 0 5f
cwcmd xdut.cmd 0 5f

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd ibop1 ibop2 ibtrim vdd 0 bias

* INTEGRATOR NETWORK, HELD PHASE
.include integrator1_network.spice
vinp inrp 0 {vcm}
vinn inrn 0 {vcm}
vdacp dacp 0 {vcm}
vdacn dacn 0 {vcm}

* NEXT STAGES
.include integrator1_loads.spice

.control
set num_threads=1
save outp outn vdd vprp#branch vprn#branch
op
let out_cm_v = (v(outp)+v(outn))/2
let out_diff_v = v(outp)-v(outn)
print out_cm_v out_diff_v
let railcount = (v(outp) lt 0.2) + (v(outn) lt 0.2) + (v(outp) gt v(vdd)-0.2) + (v(outn) gt v(vdd)-0.2)

* DIFFERENTIAL LOOP
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 0.01 100meg
let vfwd = (v(outp) - v(outn))/2
set vplot = $curplot
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 40 0.01 100meg
let iamp = (i(vprp) - i(vprn))/2
let tv = (1 - {$vplot}.vfwd)/{$vplot}.vfwd
let ti = iamp/(1 - iamp)
let loop = (tv*ti - 1)/(tv + ti + 2)
if op1.railcount = 0
  wrdata dm.dat loop
end

* COMMON-MODE LOOP
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 0.01 100meg
let vfwd = (v(outp) + v(outn))/2
set vplot = $curplot
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 40 0.01 100meg
let iamp = (i(vprp) + i(vprn))/2
let tv = (1 - {$vplot}.vfwd)/{$vplot}.vfwd
let ti = iamp/(1 - iamp)
let loop = (tv*ti - 1)/(tv + ti + 2)
if op1.railcount = 0
  wrdata cm.dat loop
end
.endc
.end
