power-on clear detector: 10 ms supply ramp, enable toggle and supply dip
.param ramp=10m

.csparam vsupply={vdd}

* SUPPLY, REFERENCE AND ENABLE
* A 10 ms ramp from 0.3 V, EN low for 100 us, and a dip to 0.6 V for two
* clock periods with 3 us edges
vsup vddsrc 0 pwl(0 0 2u 0.3 {ramp} {vdd} 10.8m {vdd} 10.803m 0.6 10.823m 0.6 10.826m {vdd} 11m {vdd})
rsup vddsrc vdd 1
vrp vrefpsrc 0 pwl(0 0 {ramp} {vrefp})
rrp vrefpsrc vrefp 100
ven ensrc 0 pwl(0 0 2u 0.3 {ramp} {vdd} 10.4m {vdd} 10.402m 0 10.5m 0 10.502m {vdd})
ren ensrc en 1k
cwen en 0 5f
vpor vdd vddpor 0  $ detector current

* BIAS AND ITS LOADS
xbias en ibop1 ibop2 ibtrim vdd 0 bias
xtrim 0 0 0 0 0 0 vrefp 0 trimp trimn vti vti ibtrim vdd 0 trim_dac
xop1 cm1 cm1 o1p o1n o1p o1n trimp trimn ibop1 vdd 0 opamp1
xop2 cm2 cm2 o2p o2n o2p o2n ibop2 vdd 0 opamp2
vcm1 cm1src 0 pwl(0 0 {ramp} {vcm})
rcm1 cm1src cm1 1meg
vcm2 cm2src 0 pwl(0 0 {ramp} {vdd/2})
rcm2 cm2src cm2 1meg
cwti vti 0 5f

* DETECTOR AND THE LOGIC IT CLEARS
xpor en ibtrim por_n vddpor 0 por
xctl 0 en por_n 0 rst dout vdd 0 keisrmod_ctrl

.save v(vdd) v(en) v(por_n) i(vpor)
.control
set num_threads=1
tran 1u 11m 0 5u uic

* RELEASES
* Above 0.9 V a clean run has three: on the ramp, after EN and after the dip.
let level = v(por_n) - v(vdd)/2
let valid = v(vdd) gt 0.9
let above = level gt 0
let n = length(level)
let releases = 0
let k = 1
while k < n
  let releases = releases + (valid[k] and valid[k - 1] and above[k] and not above[k - 1])
  let k = k + 1
end

meas tran t_valid when v(vdd)=0.9 rise=1
meas tran release_v find v(vdd) when level=0 rise=1 from=t_valid
meas tran idd avg i(vpor) from=10.3m to=10.4m
meas tran por_en_v max v(por_n) from=10.41m to=10.5m
meas tran t_en when v(en)=0.5*vsupply rise=1 from=10.45m
meas tran t_back when level=0 rise=1 from=10.45m
meas tran por_dip_v max v(por_n) from=10.805m to=10.822m

let en_release_us = (t_back - t_en)*1e6
let por_ua = idd*1e6
if releases eq 3 and por_en_v lt 0.1
  print release_v en_release_us por_en_v por_dip_v por_ua
else
  echo no figures: $&releases releases above 0.9 V, not 3, and por_n up to $&por_en_v V while EN was low
end
.endc
.end
