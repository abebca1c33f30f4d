keisrmod modulator, whole circuit on transistors
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include ../cells/keisrmod.spice

.param vin=0.3
.param period=9.765625u
.param ten=2u
.param tstart={ten + 66*period + 0.5*period + 3n}
.param tstop={tstart + 256*period}

* SUPPLIES AND REFERENCES
vsup vddsrc 0 {vdd}
rsup vddsrc vdd 1
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100

* INPUT THROUGH THE 10K SOURCE
vip inpsrc 0 {vcm + vin/2}
rip inpsrc inp 10k
vin innsrc 0 {vcm - vin/2}
rin innsrc inn 10k

* CLOCK, ENABLE AND TRIM
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {period/2 - 2n} {period})
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
ren ensrc en 1k
vtrim trimsrc 0 0
rt5 trimsrc trim5 1k
rt4 trimsrc trim4 1k
rt3 trimsrc trim3 1k
rt2 trimsrc trim2 1k
rt1 trimsrc trim1 1k
rt0 trimsrc trim0 1k

* TIME-STEP MARKS
* Corners 1 to 128 ns after each clock edge make ngspice shorten its steps
* there. With 7 ns steps over the comparator's latch the trapezoidal rule rang
* and flipped a few decisions, and at ff the flip-flops missed captures. The
* source drives a resistor alone and touches no circuit node.
vmark mark 0 pwl(0 0 1n 1 2n 0 4n 1 8n 0 16n 1 32n 0 64n 1 128n 0 {period/2} 0 {period/2 + 1n} 1 {period/2 + 2n} 0 {period/2 + 4n} 1 {period/2 + 8n} 0 {period/2 + 16n} 1 {period/2 + 32n} 0 {period/2 + 64n} 1 {period/2 + 128n} 0 {period} 0) r=0
rmark mark 0 1k

* MACRO AND ITS LOAD
xdut vdd 0 vrefp vrefn inp inn clk en trim5 trim4 trim3 trim2 trim1 trim0 dout keisrmod
xload clk dout 0 0 vdd vdd qout sky130_fd_sc_hd__dfxtp_1
cwout dout 0 20f

.save v(dout) v(qout) v(vdd) v(vddsrc) v(vrefpsrc) v(vrefp) i(vsup) i(vrp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn)
.options klu
.tran 500n {tstop + 100n}

* FIGURES
* DOUT changes just after each falling edge, so a window from one falling edge
* to the 256th after it holds exactly 256 whole bits
.meas tran dout_avg avg v(dout) from={tstart} to={tstop}
.meas tran ones_density param='dout_avg/vdd'
.meas tran supply_w avg par('-v(vddsrc)*i(vsup) - v(vrefpsrc)*i(vrp)') from={tstart} to={tstop}
.meas tran power_uw param='supply_w*1e6'
.meas tran x1_peak_v max par('abs(v(xdut.x1p) - v(xdut.x1n))') from={tstart} to={tstop}
.meas tran x2_peak_v max par('abs(v(xdut.x2p) - v(xdut.x2n))') from={tstart} to={tstop}
.meas tran vg_peak_v max par('abs(v(xdut.xint1.vgp) - v(xdut.xint1.vgn))') from={tstart} to={tstop}
.meas tran vg_peak_mv param='vg_peak_v*1000'

.control
set num_threads=1
.endc

.end
