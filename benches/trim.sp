first integrator offset, trim code search and confirmation on one netlist
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include integrator1_fixture.spice

* OPERATING-POINT HINTS
* The reset is closed at the start, so both plates of Cint sit at the output
* common mode
.nodeset v(xint1.vgp)=0.9 v(xint1.vgn)=0.9 v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9

* SCHEDULE
* Each run releases the reset at 2 periods and lets the virtual-ground common
* mode settle for 10 (four R*Cint). Windows of 6 periods follow, 2 periods
* apart. The test voltage and the code change a quarter period into a gap.
.param period=9.765625u
.param vta=0 vtb=0 vtc=0 tchange1={18.25*period} tchange2={26.25*period}
.param ca5=0 ca4=0 ca3=0 ca2=0 ca1=0 ca0=0
.param cb5=0 cb4=0 cb3=0 cb2=0 cb1=0 cb0=0

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
ven en 0 {vdd}
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100

* INPUTS AT COMMON MODE PLUS THE TEST VOLTAGE
vip inpsrc 0 pwl(0 {vcm + vta/2} {tchange1} {vcm + vta/2} {tchange1 + 2n} {vcm + vtb/2} {tchange2} {vcm + vtb/2} {tchange2 + 2n} {vcm + vtc/2})
rip inpsrc inp 10k
vin innsrc 0 pwl(0 {vcm - vta/2} {tchange1} {vcm - vta/2} {tchange1 + 2n} {vcm - vtb/2} {tchange2} {vcm - vtb/2} {tchange2 + 2n} {vcm - vtc/2})
rin innsrc inn 10k

* CLOCK, RESETS AND AN ALTERNATING DAC BIT
* bq toggles just after each falling edge, so the DAC density is exactly 0.5
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n {period/2 - 2n} {period})
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 {vdd} {2*period} {vdd} {2*period + 2n} 0)
rrst rstsrc rst 1k
vrst2 rst2src 0 {vdd}
rrst2 rst2src rst2 1k
vbq bqsrc 0 pulse(0 {vdd} {period/2 + 5n} 2n 2n {period - 2n} {2*period})
rbq bqsrc bq 1k

* TRIM PINS
* Code a until the second change, code b after it
vt5 t5src 0 pwl(0 {vdd*ca5} {tchange2} {vdd*ca5} {tchange2 + 2n} {vdd*cb5})
rt5 t5src t5 1k
vt4 t4src 0 pwl(0 {vdd*ca4} {tchange2} {vdd*ca4} {tchange2 + 2n} {vdd*cb4})
rt4 t4src t4 1k
vt3 t3src 0 pwl(0 {vdd*ca3} {tchange2} {vdd*ca3} {tchange2 + 2n} {vdd*cb3})
rt3 t3src t3 1k
vt2 t2src 0 pwl(0 {vdd*ca2} {tchange2} {vdd*ca2} {tchange2 + 2n} {vdd*cb2})
rt2 t2src t2 1k
vt1 t1src 0 pwl(0 {vdd*ca1} {tchange2} {vdd*ca1} {tchange2 + 2n} {vdd*cb1})
rt1 t1src t1 1k
vt0 t0src 0 pwl(0 {vdd*ca0} {tchange2} {vdd*ca0} {tchange2 + 2n} {vdd*cb0})
rt0 t0src t0 1k

vjp odp x1p 0
vjn odn x1n 0

.control
set num_threads=1
set noaskquit
save x1p x1n
let period = 9.765625e-6
let step = 4e-3
set step = "$&step"
set slopes_ok = 1

* RUN 1: CODE 0, THEN THE TEST STEP, THEN CODE +16
* The test voltage only moves in the second window, and the code changes
* before the third
alterparam vtb = $step
alterparam cb4 = 1
alterparam tchange2 = 2.5634765625e-4
reset
tran 500n 332.1u uic
let x1 = v(x1p) - v(x1n)
meas tran a0 find x1 at=117.1375u
meas tran a1 find x1 at=175.73125u
meas tran b0 find x1 at=195.2625u
meas tran b1 find x1 at=253.85625u
meas tran c0 find x1 at=273.3875u
meas tran c1 find x1 at=331.98125u
meas tran ripple_end find x1 at=126.903125u
meas tran ripple_start find x1 at=122.0203125u
let drift_zero = (a1 - a0)/6
let drift_step = (b1 - b0)/6
let drift_sixteen = (c1 - c0)/6
let slope = (drift_step - drift_zero)/$step
let slope_ratio = slope/0.2
print slope_ratio
let ripple = abs(ripple_end - ripple_start)
set ripple_nominal = "$&ripple"
set slope = "$&slope"
let offset_code0_mv = -drift_zero/slope*1000
let offset_code16_mv = -drift_sixteen/slope*1000
let lsb_mv = (offset_code16_mv - offset_code0_mv)/16
print offset_code0_mv lsb_mv
if (slope_ratio lt 0.8) | (slope_ratio gt 1.2)
  set slopes_ok = 0
  echo slope check failed: x1 moved $&slope_ratio of c1 per volt of test voltage per period
end

* TESTER'S SEARCH ON THE MODEL
* The model runs the production search on the bit stream of a loop with this
* sample's c1 (the slope), offset and step, and returns the chosen code with
* its bits. A search that fails writes no file, and a failed load leaves the
* current plot, with its placeholder code, in place, so nothing is confirmed.
echo "$&offset_code0_mv $&lsb_mv $&slope" > trim_record.txt
shell $ROOT/build/venv/bin/python $ROOT/model/tester_trim.py trim_record.txt trim_code.raw
let code = 99
load trim_code.raw
if code = 99
  set slopes_ok = 0
  echo tester search failed: no code to confirm
else
  let trim_code = code
  print trim_code
  alterparam ca5 = $&bit5
  alterparam ca4 = $&bit4
  alterparam ca3 = $&bit3
  alterparam ca2 = $&bit2
  alterparam ca1 = $&bit1
  alterparam ca0 = $&bit0
  alterparam cb5 = $&bit5
  alterparam cb4 = $&bit4
  alterparam cb3 = $&bit3
  alterparam cb2 = $&bit2
  alterparam cb1 = $&bit1
  alterparam cb0 = $&bit0
  alterparam vtb = 0
  set worst = 0

  * CONFIRMATION AT 27 C AND 1.8 V, THEN AT THE SUPPLY AND TEMPERATURE ENDS
  * Point 0 keeps the corner's own supply and temperature. The chosen code
  * is held in both halves of each run. The DAC ripple of the first window,
  * against its nominal size, scales the slope and shows that the integrator
  * still moves by c1.
  set condition = 0
  dowhile $condition le 4
    if ($condition = 1) | ($condition = 2)
      alterparam vdd = 1.62
    end
    if $condition ge 3
      alterparam vdd = 1.98
    end
    reset
    if ($condition = 1) | ($condition = 3)
      option temp = -20
    end
    if ($condition = 2) | ($condition = 4)
      option temp = 85
    end
    tran 500n 175.9u uic
    let x1 = v(x1p) - v(x1n)
    meas tran a0 find x1 at=117.1375u
    meas tran a1 find x1 at=175.73125u
    meas tran ripple_end find x1 at=126.903125u
    meas tran ripple_start find x1 at=122.0203125u
    let ripple_ratio = abs(ripple_end - ripple_start)/$ripple_nominal
    let offset_end_mv = abs((a1 - a0)/6/($slope*ripple_ratio))*1000
    print ripple_ratio offset_end_mv
    if (ripple_ratio lt 0.8) | (ripple_ratio gt 1.2)
      set slopes_ok = 0
      echo ripple check failed at condition $condition: the DAC moved x1 by $&ripple_ratio of its nominal step
    end
    let worst = ($worst gt offset_end_mv)*$worst + ($worst le offset_end_mv)*offset_end_mv
    set worst = "$&worst"
    let condition = $condition + 1
    set condition = "$&condition"
  end
end

if $slopes_ok = 1
  let offset_mv = $worst
  print offset_mv
else
  echo offset withheld: no code, or the integrator did not move by c1 at every point
end
.endc
.end
