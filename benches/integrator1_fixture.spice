* FIRST INTEGRATOR WITH ITS BIAS, CLOCKING AND NEXT STAGES
* Shared by the held-phase and DC offset benches. The deck drives vdd, en,
* rst, rst2, clk, bq, t5..t0, the inputs and the references, and joins od
* to x1. The second integrator is held in reset by rst2, because at DC it is
* open loop, and its output through the summer would load x1 like a
* kilohm resistor and hide the first op-amp's gain.
xbias en ibop1 ibop2 ibtrim vdd 0 bias
xint1 inp inn vrefp vrefn x1p x1n odp odn p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b rst t5 t4 t3 t2 t1 t0 ibop1 ibtrim vdd 0 sr_integrator
xint2 x1p x1n x2p x2n x2p x2n rst2 ibop2 vdd 0 integrator2
xsum x1p x1n x2p x2n sump sumn 0 summer
xcmp sump sumn clk b bb vdd 0 comparator
xpg clk bq p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b vdd 0 phasegen
cwx1p x1p 0 30f
cwx1n x1n 0 30f

