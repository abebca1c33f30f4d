keisrmod power-up from zero with EN tied to VDD, late clock and supply dip
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include ../cells/keisrmod.spice

.param vin=0.3
.param period=9.765625u
.param ramp={10*period}
.param dip={105*period}

* The fast corner starts its clock 50 us after the ramp, because its detector
* releases first and a late clock then finds the logic released but unclocked.
.param clock_start={vdd > 1.9 ? 15*period : 0}

.csparam period={period}
.csparam ramp={ramp}
.csparam dip={dip}
.csparam vsupply={vdd}

* SUPPLIES AND REFERENCES
* The dip takes the supply to 0.6 V with 3 us edges and holds it for two periods
vsup vddsrc 0 pwl(0 0 {ramp} {vdd} {dip} {vdd} {dip + 3u} 0.6 {dip + 2*period} 0.6 {dip + 2*period + 3u} {vdd})
rsup vddsrc vdd 1
vrp vrefpsrc 0 pwl(0 0 {ramp} {vrefp})
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100

* INPUT THROUGH THE 10K SOURCE
vip inpsrc 0 pwl(0 0 {ramp} {vcm + vin/2})
rip inpsrc inp 10k
vin innsrc 0 pwl(0 0 {ramp} {vcm - vin/2})
rin innsrc inn 10k

* CLOCK, ENABLE AND TRIM
vclk clksrc 0 pulse(0 {vdd} {clock_start} 2n 2n {period/2 - 2n} {period})
rclk clksrc clk 50
ren vddsrc en 1k
vtrim trimsrc 0 0
rt5 trimsrc trim5 1k
rt4 trimsrc trim4 1k
rt3 trimsrc trim3 1k
rt2 trimsrc trim2 1k
rt1 trimsrc trim1 1k
rt0 trimsrc trim0 1k

* TIME-STEP MARKS
* The modulator bench's marks, which keep the steps short through every clock
* edge so that the comparator's latch and the flops do not flip falsely
vmark1 mark1 0 pulse(0 1 {clock_start + 0.2n} 0.8n 0.8n {period/2 - 0.8n} {period})  $ 0.2 and 1 ns
rmark1 mark1 0 1k
vmark2 mark2 0 pulse(0 1 {clock_start + 2n} 1n 1n {period/2 - 1n} {period})  $ 2 and 3 ns
rmark2 mark2 0 1k
vmark3 mark3 0 pulse(0 1 {clock_start + 4n} 4n 4n {period/2 - 4n} {period})  $ 4 and 8 ns
rmark3 mark3 0 1k
vmark4 mark4 0 pulse(0 1 {clock_start + 16n} 16n 16n {period/2 - 16n} {period})  $ 16 and 32 ns
rmark4 mark4 0 1k
vmark5 mark5 0 pulse(0 1 {clock_start + 64n} 64n 64n {period/2 - 64n} {period})  $ 64 and 128 ns
rmark5 mark5 0 1k

* MACRO AND ITS LOAD
xdut vdd 0 vrefp vrefn inp inn clk en trim5 trim4 trim3 trim2 trim1 trim0 dout keisrmod
xload clk dout 0 0 vdd vdd qout sky130_fd_sc_hd__dfxtp_1
cwout dout 0 20f

.save v(vdd) v(dout) v(xdut.rst) v(xdut.por_n) @m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id]
.options klu
.control
set num_threads=1
tran 500n 1923.828125u uic

* RELEASES
* Each release is the detector's (por_n rising) and then the logic's (rst
* falling after it). The reset must be high between the two, and por_n must
* fall during the dip.
let half = vsupply/2
let high = 0.75*vsupply
let ibias = abs(@m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
let dip_end = dip + 2*period + 3u

meas tran t_por1 when v(xdut.por_n)=high rise=1
meas tran t_rst1 when v(xdut.rst)=half fall=1 from=t_por1
meas tran rst_held1 max v(xdut.rst) from=t_por1 to=t_rst1
meas tran vdd_por1 find v(vdd) at=t_por1
meas tran vdd_rst1 find v(vdd) at=t_rst1
meas tran ibias_por1 find ibias at=t_por1
meas tran ibias_rst1 find ibias at=t_rst1

meas tran por_dip min v(xdut.por_n) from=dip to=dip_end
meas tran t_por2 when v(xdut.por_n)=high rise=1 from=dip
meas tran t_rst2 when v(xdut.rst)=half fall=1 from=t_por2
meas tran rst_held2 max v(xdut.rst) from=dip_end to=t_rst2
meas tran vdd_por2 find v(vdd) at=t_por2
meas tran vdd_rst2 find v(vdd) at=t_rst2
meas tran ibias_por2 find ibias at=t_por2
meas tran ibias_rst2 find ibias at=t_rst2

* WINDOWS
* 64 periods each, opened 3 ns after a falling clock edge so that they hold
* whole bits. The clock's start is a whole number of periods, so the edges
* fall on the same grid in every run. Times are written out because meas in
* .control reads them to seven digits only.
meas tran dout1 avg v(dout) from=395.5108125u to=1020.5108125u
meas tran rst_peak1 max v(xdut.rst) from=395.5108125u to=1020.5108125u
meas tran por_low1 min v(xdut.por_n) from=395.5108125u to=1020.5108125u
meas tran dout2 avg v(dout) from=1293.9483125u to=1918.9483125u
meas tran rst_peak2 max v(xdut.rst) from=1293.9483125u to=1918.9483125u
meas tran por_low2 min v(xdut.por_n) from=1293.9483125u to=1918.9483125u

* FIGURES
let released = (rst_held1 gt half) and (rst_held2 gt half) and (por_dip lt 0.2)
let running = (rst_peak1 lt half) and (rst_peak2 lt half) and (por_low1 gt high) and (por_low2 gt high)
let early = (t_rst1 gt 395.5108125u) or (t_rst2 gt 1293.9483125u)
if released and running and not early
  let rst_release_us = (t_rst1 - ramp)*1e6
  let por_release_vdd_v = vdd_por1
  let rst_release_vdd_v = vdd_rst1
  let por_release_bias_ua = ibias_por1*1e6
  let rst_release_bias_ua = ibias_rst1*1e6
  let ones_density = dout1/vsupply
  let rst_release_dip_us = (t_rst2 - dip_end)*1e6
  let por_release_dip_vdd_v = vdd_por2
  let rst_release_dip_vdd_v = vdd_rst2
  let por_release_dip_bias_ua = ibias_por2*1e6
  let rst_release_dip_bias_ua = ibias_rst2*1e6
  let ones_density_dip = dout2/vsupply
  print rst_release_us por_release_vdd_v rst_release_vdd_v por_release_bias_ua rst_release_bias_ua ones_density
  print rst_release_dip_us por_release_dip_vdd_v rst_release_dip_vdd_v por_release_dip_bias_ua rst_release_dip_bias_ua ones_density_dip
else
  echo no figures: reset held $&rst_held1 and $&rst_held2 V, por_n $&por_dip V in the dip, reset $&rst_peak1 and $&rst_peak2 V and por_n $&por_low1 and $&por_low2 V in the windows
end
.endc

.end
