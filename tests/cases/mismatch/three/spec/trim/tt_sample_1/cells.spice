* The cells of bench trim
* sr_integrator, extracted by Magic
.subckt sr_integrator
.ends
* bias
.subckt bias
.ends
