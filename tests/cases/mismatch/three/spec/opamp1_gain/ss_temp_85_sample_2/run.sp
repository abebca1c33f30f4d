* run at ss, 1.62 V, 85 C, res high, cap high
.param MC_MM_SWITCH=1
.option seed=2 
.temp 85
.param vdd=1.62
.param vrefp=1.2
.param vrefn=0.0
.param vcm=0.6
.include cells.spice
