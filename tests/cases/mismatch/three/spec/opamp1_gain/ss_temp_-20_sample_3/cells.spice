* The cells of bench opamp1_gain
* opamp1
.subckt opamp1
.ends
* bias
.subckt bias
.ends
