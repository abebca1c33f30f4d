keisrmod modulator, whole circuit on transistors
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include ../cells/keisrmod.spice

.param vin=0.3
.param period=9.765625u
.param ten=2u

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
* Breakpoints 0.2 to 128 ns after every clock edge keep ngspice's steps short
* through the clock ramp, the comparator's latch and the flip-flops. With 7 ns
* steps over the latch the trapezoidal rule rang and flipped a few decisions,
* at ff the flip-flops missed captures, and one 1 ns step across the ramp set
* the reset flop with clean inputs. Pulse sources are used because ngspice
* sets a breakpoint at each of their corners in every period. A repeating PWL
* from time 0 dropped its marks at some rising edges. The sources drive
* resistors alone and touch no circuit node.
vmark1 mark1 0 pulse(0 1 0.2n 0.8n 0.8n {period/2 - 0.8n} {period})  $ 0.2 and 1 ns
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 2n 1n 1n {period/2 - 1n} {period})  $ 2 and 3 ns
rmark2 mark2 0 1k
vmark3 mark3 0 pulse(0 1 4n 4n 4n {period/2 - 4n} {period})  $ 4 and 8 ns
rmark3 mark3 0 1k
vmark4 mark4 0 pulse(0 1 16n 16n 16n {period/2 - 16n} {period})  $ 16 and 32 ns
rmark4 mark4 0 1k
vmark5 mark5 0 pulse(0 1 64n 64n 64n {period/2 - 64n} {period})  $ 64 and 128 ns
rmark5 mark5 0 1k

* MACRO AND ITS LOAD
xdut vdd 0 vrefp vrefn inp inn clk en trim5 trim4 trim3 trim2 trim1 trim0 dout keisrmod
xload clk dout 0 0 vdd vdd qout sky130_fd_sc_hd__dfxtp_1
cwout dout 0 20f

.save v(dout) v(qout) v(vdd) v(vddsrc) v(vrefpsrc) v(vrefp) i(vsup) i(vrp) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xint1.vgp) v(xdut.xint1.vgn) v(xdut.rst)
.options klu
.control
set num_threads=1
tran 500n 3159.2826875u

* WINDOW AND RESET CHECK
* The window opens 3 ns after the falling clock edge at 67.5 periods, more
* than 64 periods after EN, and closes 256 periods later. DOUT changes
* just after each falling edge, so the window holds exactly 256 whole bits.
* Its ends are written out in microseconds, and must follow period, because
* meas in .control reads a time in e-notation to seven digits only. A reset
* inside the window shorts both integrators and holds DOUT low, so no figure
* is printed after one.
let supply_v = @vsup[dc]
meas tran rst_peak max v(xdut.rst) from=659.1826875u to=3159.1826875u
if rst_peak lt supply_v/2
  meas tran dout_avg avg v(dout) from=659.1826875u to=3159.1826875u
  let supply_power = -v(vddsrc)*i(vsup) - v(vrefpsrc)*i(vrp)
  meas tran supply_w avg supply_power from=659.1826875u to=3159.1826875u
  let x1 = abs(v(xdut.x1p) - v(xdut.x1n))
  meas tran x1_peak_v max x1 from=659.1826875u to=3159.1826875u
  let x2 = abs(v(xdut.x2p) - v(xdut.x2n))
  meas tran x2_peak_v max x2 from=659.1826875u to=3159.1826875u
  let vg = abs(v(xdut.xint1.vgp) - v(xdut.xint1.vgn))
  meas tran vg_peak_v max vg from=659.1826875u to=3159.1826875u

  * FIGURES
  let ones_density = dout_avg/supply_v
  let power_uw = supply_w*1e6
  let vg_peak_mv = vg_peak_v*1000
  print ones_density power_uw vg_peak_mv
else
  echo no figures: the integrator reset rose to $&rst_peak V inside the window
end
.endc

.end
