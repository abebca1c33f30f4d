bias start-up after a slow supply ramp and enable toggles
.include ../cells/integrator2.spice
.param ramp=10m

* SUPPLY AND ENABLE
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven enr 0 pwl(0 0 {ramp} {vdd} 11m {vdd} {11m+2n} 0 11.5m 0 {11.5m+2n} {vdd} 12m {vdd} {12m+2n} 0 12.5m 0 {12.5m+2n} {vdd})
ren enr en 1k
cen en 0 5f

* BIAS AND ITS LOADS
xbias en ibop1 ibop2 ibtrim vdd 0 bias
xdut vgp vgn outp outn outp outn trimp trimn ibop1 vdd 0 opamp1

* WIRE ESTIMATES OF THE OP-AMP SCHEMATIC
* The drawn op-amp carries its own wiring once extracted; its schematic,
* simulated here, gets these instead
cwtrimp trimp 0 10f
cwtrimn trimn 0 10f
cwo1p xdut.o1p 0 5f
cwo1n xdut.o1n 0 5f
cwtail xdut.tail 0 5f
cwncm xdut.ncm 0 5f
cwcmd xdut.cmd 0 5f

* INTEGRATOR NETWORK, HELD PHASE
.include integrator1_network.spice
vinp inrp 0 {vcm}
vinn inrn 0 {vcm}
vdacp dacp 0 {vcm}
vdacn dacn 0 {vcm}

* NEXT STAGES
.include integrator1_loads.spice

.save v(vdd) v(en) @m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xms.msky130_fd_pr__pfet_01v8[id] @m.xbias.xms2.msky130_fd_pr__pfet_01v8[id] @m.xbias.xdn3.msky130_fd_pr__nfet_01v8[id]
.tran 2u 13.5m 0 20u

.control
set num_threads=1
run
let core = abs(@m.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
let helper = abs(@m.xbias.xms.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xms2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xdn3.msky130_fd_pr__nfet_01v8[id])
meas tran core_ramp avg core from=10.8m to=10.95m
meas tran core_enable avg core from=13.3m to=13.45m
meas tran helper_ramp avg helper from=10.8m to=10.95m
meas tran helper_enable avg helper from=13.3m to=13.45m
meas tran core_off avg core from=12.3m to=12.45m
let bias_ua = core_ramp*1e6
let ramp_ratio = core_ramp/core_enable
let share_ramp = helper_ramp/core_ramp
let share_enable = helper_enable/core_enable
let startup_share = share_ramp*(share_ramp gt share_enable) + share_enable*(share_ramp le share_enable)
let off_na = core_off*1e9
print bias_ua ramp_ratio startup_share off_na
.endc
.end
