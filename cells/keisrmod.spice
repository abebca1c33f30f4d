.subckt keisrmod vdd vss vrefp vrefn inp inn clk en trim5 trim4 trim3 trim2 trim1 trim0 dout

* BIAS
xbias en ibop1 ibop2 ibtrim vdd vss bias

* FIRST INTEGRATOR
* The op-amp drains are joined to the loaded outputs here, so loop benches can open them
xint1 inp inn vrefp vrefn x1p x1n x1p x1n p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b rst trim5 trim4 trim3 trim2 trim1 trim0 ibop1 ibtrim vdd vss sr_integrator

* POWER-ON CLEAR
* The detector holds the logic cleared until the supply is past its trip and
* the bias runs, because EN tied to VDD gives the flops no clear of its own
xpor en ibtrim por_n vdd vss por

* SECOND INTEGRATOR
xint2 x1p x1n x2p x2n x2p x2n rst ibop2 vdd vss integrator2

* FEEDFORWARD SUM AND QUANTISER
xsum x1p x1n x2p x2n sump sumn vss summer
xcmp sump sumn clk b bb vdd vss comparator

* CLOCKING AND CONTROL
* DOUT is the copy of b taken on the falling edge, and it steers the DAC, so
* the DAC pulse never depends on when the comparator settled
xpg clk dout p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b vdd vss phasegen
xctl clk en por_n b rst dout vdd vss keisrmod_ctrl

* WIRE ESTIMATES
cwx1p x1p vss 30f  $ runs to the second integrator and the summer
cwx1n x1n vss 30f
cwx2p x2p vss 20f
cwx2n x2n vss 20f
cwclk clk vss 30f
cwdout dout vss 20f
cwb b vss 10f
cwrst rst vss 40f  $ reaches both integrators
cwpor por_n vss 10f

.ends keisrmod
