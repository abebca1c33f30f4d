second integrator start-up from EN low with the reset asserted, for the operating-point hints
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice

* SCHEDULE
* A cold .op of the asserted reset settles at ss with both outputs near
* 1.34 V, so the state reached here from EN low gives the main deck its
* .nodeset hints. x1 sits 50 mV either side of vdd/2, as there, and the
* reset stays asserted, because the schedule's events lie seconds away.
.param xcm={vdd/2}
.param step=0.05
.param closed={vdd}
.param release=1
.param drive=1
.param flip=2
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
.include @ROOT@/model/decks/integrator2_bench.spice

.control
set num_threads=1
tran 100n 100u 99u
set filetype=ascii
write start_int2.raw
.endc
.end
