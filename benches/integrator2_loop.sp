second integrator loop gain, differential and common mode, Tian's method
.include ../cells/integrator2.spice

* SUPPLY AND BIAS
vsup vdd 0 dc {vdd}
vamp vdd vdda dc 0 $ integrator supply, bias reference included
ibias vdda ib dc 0.5u

* INTEGRATOR
xint x1p x1n x2p x2n odp odn rst ib vdda 0 integrator2
vx1p dx1p 0 dc {vdd/2}
vx1n dx1n 0 dc {vdd/2}
rx1p dx1p x1p 1k
rx1n dx1n x1n 1k

* RESET
* Reset is closed for the first operating point and opened for the loop runs. With reset open the common mode
* is held by CMFB and the differential point by symmetry, and the margins are printed only when that point
* agrees with the reset one.
vrst drst 0 dc {vdd}
rrst drst rst 1k

* LOOP BREAK
* Each probe sits between the output-stage drain (driving side) and the loaded output.
vinjp x2p odp dc 0 ac 0
vinjn x2n odn dc 0 ac 0
iinjp 0 odp dc 0 ac 0
iinjn 0 odn dc 0 ac 0

* LOADS
vsx1 dsx1 0 dc {vdd/2}
rsx1p dsx1 sx1p 10
rsx1n dsx1 sx1n 10
xsum sx1p sx1n x2p x2n sump sumn 0 summer
xcmp sump sumn clk q qb vdd 0 comparator
vclk dclk 0 dc 0 $ comparator held in reset
rclk dclk clk 1k
cqp q 0 5f $ flip-flop input and wire
cqn qb 0 3f $ wire

.control
set num_threads=1

* RESET CLOSED
op
let vcm_reset = (v(x2p)+v(x2n))/2
set reset_plot = $curplot

* RESET OPEN
alter vrst dc=0
op
let out_cm_v = (v(x2p)+v(x2n))/2
let out_diff_v = v(x2p)-v(x2n)
let supply_ua = i(vamp)*1e6
let outmax = v(x2p)
let outmin = v(x2n)
if v(x2n) > v(x2p)
  let outmax = v(x2n)
  let outmin = v(x2p)
end
set op_plot = $curplot
let out_cm_reset_v = {$reset_plot}.vcm_reset
print out_cm_v out_diff_v out_cm_reset_v supply_ua
let rails_ok = 0
if outmin > 0.2
  if outmax < v(vdd) - 0.2
    let rails_ok = 1
  end
end
let point_held = 0
if abs(out_cm_v - out_cm_reset_v) < 0.05
  let point_held = 1
end

* LOOP GAIN
* Tv = -v(od)/v(out) under voltage injection, Ti = i(od side)/i(out side) under current injection into od,
* T = (Tv*Ti - 1)/(Tv + Ti + 2), in differential and in common mode.

* DIFFERENTIAL, VOLTAGE INJECTION
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=180
ac dec 20 10 1g
let tv = -(v(odp)-v(odn))/(v(x2p)-v(x2n))
set dm_plot = $curplot

* DIFFERENTIAL, CURRENT INJECTION
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
alter @iinjn[acphase]=180
ac dec 20 10 1g
let iy = -(i(vinjp)-i(vinjn))
let ti = (1-iy)/iy
let tv = {$dm_plot}.tv
let dm = (tv*ti-1)/(tv+ti+2)
set dm_plot = $curplot

* COMMON MODE, VOLTAGE INJECTION
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @iinjn[acphase]=0
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=0
ac dec 20 10 1g
let tv = -(v(odp)+v(odn))/(v(x2p)+v(x2n))
set cm_plot = $curplot

* COMMON MODE, CURRENT INJECTION
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
ac dec 20 10 1g
let iy = -(i(vinjp)+i(vinjn))
let ti = (1-iy)/iy
let tv = {$cm_plot}.tv
let cm = (tv*ti-1)/(tv+ti+2)
let dm = {$dm_plot}.dm

* LOOP FILES
* Written only when the open-reset point is off the rails and agrees with the
* reset one, so a bad point prints no margin
let rails_ok = {$op_plot}.rails_ok
let point_held = {$op_plot}.point_held
if rails_ok > 0
  if point_held > 0
    wrdata dm.dat dm
    wrdata cm.dat cm
  end
end
.endc
.end
