* FIRST INTEGRATOR IN ITS LOOP, HELD PHASES
* Shared by integrator1_loop.sp and core_loop.sp
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include integrator1_fixture.spice
.param input_ac=0
.include held_phase.spice
.nodeset v(x2p)=0.9 v(x2n)=0.9 v(xbias.pg)=1.3 v(xbias.ng)=0.53 v(b)=1.6 v(bb)=0

* PROBES BETWEEN THE OUTPUT-STAGE DRAINS AND THE LOADED OUTPUTS
vprp x1p odp dc 0 ac 0
vprn x1n odn dc 0 ac 0
iprp 0 x1p dc 0 ac 0
iprn 0 x1n dc 0 ac 0

.include held_phase_loop.control
