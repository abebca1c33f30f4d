keisrmod modulator, whole circuit on transistors
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include ../cells/keisrmod.spice

.param vin=0.3
.param period=9.765625u
.param ten=2u
.param vstep=0
.param tstep=1

.include modulator_body.spice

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
  meas tran x1_rms_v rms x1 from=659.1826875u to=3159.1826875u
  meas tran x2_rms_v rms x2 from=659.1826875u to=3159.1826875u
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
