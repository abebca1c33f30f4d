first integrator loop gain in each held phase, Tian's method between od and out
.include integrator1_loop.spice
.end
