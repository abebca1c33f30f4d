* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.option seed=1 
.temp 27
.param vdd=1.8
.param vrefp=1.2
.param vrefn=0.0
.param vcm=0.6
.include cells.spice
