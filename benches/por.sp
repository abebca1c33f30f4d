power-on clear detector: release at the lowest rated supply, then both trips with the bias running
.param vlow=1.62

* SUPPLY, REFERENCE AND ENABLE
* The supply steps to 0.3 V in 2 us and ramps to the lowest rated supply in
* 1 ms, holds there for 0.3 ms, falls to 1.30 V and rises back at 1 mV/us, and
* ends at the corner's supply. Below 0.3 V nothing in the macro conducts, and
* the op-amp loads stalled the time step there.
vsup vddsrc 0 pwl(0 0 2u 0.3 1m {vlow} 1.3m {vlow} 1.62m 1.30 1.67m 1.30 1.99m {vlow} 2.05m {vdd} 2.1m {vdd})
rsup vddsrc vdd 1
vrp vrefpsrc 0 pwl(0 0 1m {vrefp})
rrp vrefpsrc vrefp 100
ren vddsrc en 1k
vpor vdd vddpor 0  $ detector current

* BIAS AND ITS LOADS
* The trim DAC at code 0 feeds the first op-amp's folding nodes, as in the
* first integrator. The op-amps' inputs follow the ramp to their common modes.
xbias en ibop1 ibop2 ibtrim vdd 0 bias
xtrim 0 0 0 0 0 0 vrefp 0 trimp trimn vti vti ibtrim vdd 0 trim_dac
xop1 cm1 cm1 o1p o1n o1p o1n trimp trimn ibop1 vdd 0 opamp1
xop2 cm2 cm2 o2p o2n o2p o2n ibop2 vdd 0 opamp2
vcm1 cm1src 0 pwl(0 0 1m {vcm})
rcm1 cm1src cm1 1meg
vcm2 cm2src 0 pwl(0 0 1m {vdd/2})
rcm2 cm2src cm2 1meg
cwti vti 0 5f

* DETECTOR AND THE LOGIC IT CLEARS
xpor en ibtrim por_n vddpor 0 por
xctl 0 en por_n 0 rst dout vdd 0 keisrmod_ctrl

.save v(vdd) v(por_n) i(vpor)
.control
set num_threads=1
tran 200n 2.1m 0 2u uic

* TRANSITIONS
* Above 0.9 V a clean run has three: the release on the first ramp, then the
* fall and the rise on the slow ones.
let level = v(por_n) - v(vdd)/2
let valid = v(vdd) gt 0.9
let above = level gt 0
let n = length(level)
let crossings = 0
let k = 1
while k < n
  let crossings = crossings + (valid[k] and valid[k - 1] and (above[k] ne above[k - 1]))
  let k = k + 1
end

meas tran por_hold find v(por_n) at=1.3m
meas tran vdd_hold find v(vdd) at=1.3m
meas tran trip_fall_v find v(vdd) when level=0 fall=1 from=1.3m
meas tran trip_rise_v find v(vdd) when level=0 rise=1 from=1.67m
meas tran idd avg i(vpor) from=2.06m to=2.1m

let hold_level = por_hold/vdd_hold
let hysteresis_mv = (trip_rise_v - trip_fall_v)*1000
let por_ua = idd*1e6
if crossings eq 3
  print hold_level trip_rise_v trip_fall_v hysteresis_mv por_ua
else
  echo no figures: por_n crossed half the supply $&crossings times above 0.9 V, not 3
end
.endc
.end
