drawn first integrator with its bias, clocking and next stages, loop gain in each held phase
* The analog configuration lists only the drawn core and its subcircuits, so
* the schematics of the blocks around it are included here
.include ../cells/bias.spice
.include ../cells/phasegen.spice
.include ../cells/opamp2.spice
.include ../cells/summer.spice
.include ../cells/comparator.spice
.include integrator1_loop.spice
.end
