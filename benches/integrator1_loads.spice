* NEXT STAGES OF THE FIRST INTEGRATOR
* The second integrator, the summer and the comparator load outp and outn.
* rst2 holds the second integrator in reset, because at DC it is open loop,
* and the comparator sits in its reset phase with CLK low. The deck supplies
* vdd and ibop2 from the bias cell, and rst2 follows vdd.
xint2 outp outn x2p x2n x2p x2n rst2 ibop2 vdd 0 integrator2
xsum outp outn x2p x2n sump sumn 0 summer
xcmp sump sumn clk b bb vdd 0 comparator
rrst2 vdd rst2 1k
vclk clksrc 0 0
rclk clksrc clk 50

* wire estimate
coutp outp 0 30f
coutn outn 0 30f
