power-on clear detector: trip points, hysteresis, dip and current
.param ramp=100u

.csparam vsupply={vdd}
.csparam ramp={ramp}

* SUPPLY AND ENABLE
* Ramp, a dip to 0.6 V with 3 us edges, then a slow fall to 0.9 V and back,
* 1 ms each way, for the trip points
vsup vddsrc 0 pwl(0 0 {ramp} {vdd} 300u {vdd} 303u 0.6 323u 0.6 326u {vdd} 500u {vdd} 1500u 0.9 2500u {vdd})
rsup vddsrc vdd 1
ren vddsrc en 1k
vpor vdd vddpor 0  $ detector current

* BIAS AND ITS LOADS
xbias en ibop1 ibop2 ibtrim vdd 0 bias
xd1 ibop1 ibop1 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xd2 ibop2 ibop2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim 0 0 0 0 0 0 vrefp 0 trimp trimn vti vti ibtrim vdd 0 trim_dac
vrp vrefp 0 {vrefp}
vtp trimp 0 {vcm}
vtn trimn 0 {vcm}
cwti vti 0 5f

* DETECTOR AND THE LOGIC IT CLEARS
xpor en ibtrim por_n vddpor 0 por
xctl 0 en por_n 0 rst dout vdd 0 keisrmod_ctrl

.save v(vdd) v(por_n) i(vpor)
.control
set num_threads=1
tran 100n 2500u 0 200n uic

* TRANSITIONS
* Crossings of half the supply are counted while the supply is above 0.9 V. A
* clean run has four: the releases after the ramp and after the dip, and one
* each way on the slow ramps. Below 0.9 V the fast, hot detector can follow
* the supply before the bias copies conduct, and it falls again once they do,
* well before its trip.
let level = v(por_n) gt v(vdd)/2
let valid = v(vdd) gt 0.9
let n = length(level)
let crossings = 0
let k = 1
while k < n
  let crossings = crossings + (valid[k] and valid[k - 1] and (level[k] ne level[k - 1]))
  let k = k + 1
end

meas tran t_release when v(por_n)=0.75*vsupply rise=1
meas tran por_dip_v max v(por_n) from=310u to=322u
meas tran trip_fall_v find v(vdd) when v(por_n)=0.6 fall=1 from=500u
meas tran trip_rise_v find v(vdd) when v(por_n)=0.6 rise=1 from=1500u
meas tran idd avg i(vpor) from=450u to=500u

let por_ua = idd*1e6
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1000
if crossings eq 4
  print trip_rise_v trip_fall_v hysteresis_mv por_dip_v por_ua
else
  echo no figures: por_n crossed half the supply $&crossings times, not 4
end
.endc
.end
