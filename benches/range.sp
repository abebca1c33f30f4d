keisrmod modulator at the rated input range's ends, +0.9 V then -0.9 V, whole circuit on transistors
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include ../cells/keisrmod.spice

.param vin=0.9
.param period=9.765625u
.param ten=2u
.param vstep=-1.8
.param tstep=1916.50390625u  $ 196.25 periods, in phi1 after the first window

.include modulator_body.spice

.save v(dout) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.rst)
.options klu
.control
set num_threads=1
tran 500n 3628.0326875u

* WINDOWS AND RESET CHECK
* Both windows open 3 ns after a falling clock edge and hold 128 whole bits:
* periods 67.5 to 195.5 at +0.9 V, and 243.5 to 371.5 at -0.9 V, 47.25
* periods after the step. The times are written out in microseconds as in the
* modulator bench. A reset anywhere from the first window's start on voids
* every figure.
let supply_v = @vsup[dc]
meas tran rst_peak max v(xdut.rst) from=659.1826875u to=3627.9326875u
if rst_peak lt supply_v/2
  let x1 = v(xdut.x1p) - v(xdut.x1n)
  let x2 = v(xdut.x2p) - v(xdut.x2n)
  let x1_abs = abs(x1)
  let x2_abs = abs(x2)

  * +0.9 V
  meas tran dout_p09 avg v(dout) from=659.1826875u to=1909.1826875u
  meas tran x1_peak_p09_v max x1_abs from=659.1826875u to=1909.1826875u
  meas tran x2_peak_p09_v max x2_abs from=659.1826875u to=1909.1826875u
  meas tran x1_rms_p09_v rms x1 from=659.1826875u to=1909.1826875u
  meas tran x2_rms_p09_v rms x2 from=659.1826875u to=1909.1826875u

  * -0.9 V
  meas tran dout_m09 avg v(dout) from=2377.9326875u to=3627.9326875u
  meas tran x1_peak_m09_v max x1_abs from=2377.9326875u to=3627.9326875u
  meas tran x2_peak_m09_v max x2_abs from=2377.9326875u to=3627.9326875u
  meas tran x1_rms_m09_v rms x1 from=2377.9326875u to=3627.9326875u
  meas tran x2_rms_m09_v rms x2 from=2377.9326875u to=3627.9326875u

  * FIGURES
  let density_p09 = dout_p09/supply_v
  let density_m09 = dout_m09/supply_v
  print density_p09 density_m09
else
  echo no figures: the integrator reset rose to $&rst_peak V inside the windows
end
.endc

.end
