first integrator loop gain in each held phase, Tian's method between od and out
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice
.include @ROOT@/benches/integrator1_fixture.spice
.param input_ac=0
.include @ROOT@/benches/held_phase.spice
.nodeset v(x2p)=0.9 v(x2n)=0.9 v(xbias.pg)=1.3 v(xbias.ng)=0.53 v(b)=1.6 v(bb)=0
* held_phase.spice hints four op-amp nets by their schematic names, which
* signoff renames for the extracted netlist in deck benches alone, so here
* ngspice ignores them. With them, as in the loop bench, no gmin gives a phi1
* point at tt and 27 C.

* PROBES BETWEEN THE OUTPUT-STAGE DRAINS AND THE LOADED OUTPUTS
vprp x1p odp dc 0 ac 0
vprn x1n odn dc 0 ac 0
iprp 0 x1p dc 0 ac 0
iprn 0 x1n dc 0 ac 0

.include @ROOT@/benches/held_phase_loop.control
.end
