control logic: enable synchroniser, reset hold and DOUT retiming on the synthesised cells

.param tclk = 9.765625u
.param ton = {1u + 3.3*tclk}
.param toff = {1u + 25.7*tclk}
.csparam vsup = {vdd}
.csparam period = {tclk}
.csparam start = 1u
.csparam disable = {toff}

* SUPPLY AND SOURCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clks 0 pulse(0 {vdd} 1u 2n 2n {tclk/2 - 2n} {tclk})
rclk clks clk 100
ven ens 0 pwl(0 0 {ton} 0 {ton + 2n} {vdd} {toff} {vdd} {toff + 2n} 0)
ren ens en 1k
* the power-on clear is released throughout, as once the supply is up
rpor vdd por_n 1k
* b moves 5 ns after each rising edge, as the comparator latch does
vb bs 0 pwl(0 0
+ {1u + 0*tclk + 5n} 0 {1u + 0*tclk + 7n} {vdd}
+ {1u + 1*tclk + 5n} {vdd} {1u + 1*tclk + 7n} 0
+ {1u + 2*tclk + 5n} 0 {1u + 2*tclk + 7n} {vdd}
+ {1u + 4*tclk + 5n} {vdd} {1u + 4*tclk + 7n} 0
+ {1u + 6*tclk + 5n} 0 {1u + 6*tclk + 7n} {vdd}
+ {1u + 7*tclk + 5n} {vdd} {1u + 7*tclk + 7n} 0
+ {1u + 8*tclk + 5n} 0 {1u + 8*tclk + 7n} {vdd}
+ {1u + 11*tclk + 5n} {vdd} {1u + 11*tclk + 7n} 0
+ {1u + 12*tclk + 5n} 0 {1u + 12*tclk + 7n} {vdd}
+ {1u + 13*tclk + 5n} {vdd} {1u + 13*tclk + 7n} 0
+ {1u + 16*tclk + 5n} 0 {1u + 16*tclk + 7n} {vdd}
+ {1u + 18*tclk + 5n} {vdd} {1u + 18*tclk + 7n} 0
+ {1u + 19*tclk + 5n} 0 {1u + 19*tclk + 7n} {vdd}
+ {1u + 20*tclk + 5n} {vdd} {1u + 20*tclk + 7n} 0
+ {1u + 21*tclk + 5n} 0 {1u + 21*tclk + 7n} {vdd}
+ {1u + 23*tclk + 5n} {vdd} {1u + 23*tclk + 7n} 0
+ {1u + 25*tclk + 5n} 0 {1u + 25*tclk + 7n} {vdd})
rb bs b 1k

xdut clk en por_n b rst dout vdd vss keisrmod_ctrl

* LOADS
xload clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
cw1 dout 0 20f
cw2 rst 0 50f $ reset switches of both integrators and their wire

* Tight truncation-error control. With the default trtol and steps of 1 ns or more the dfrtn_1
* misses rising captures at ff, 85 C, which 0.3 ns steps do not, and gear miscounts the reset hold.
.option trtol=1

.control
set num_threads=1
save v(clk) v(en) v(b) v(rst) v(dout) i(vvdd)
tran 50n 271u
let half = vsup/2

* RESET HOLD
* The clearing delays are taken from the start of the EN ramp.
meas tran t_en_rise when v(en)=half rise=1
meas tran t_en_fall when v(en)=half fall=1
meas tran t_sync when v(clk)=half rise=2 from=t_en_rise
meas tran t_rst_fall when v(rst)=half fall=1 from=t_en_rise
meas tran t_rst_rise when v(rst)=half rise=1 from=disable
meas tran t_dout_clear when v(dout)=half fall=1 from=disable
meas tran rst_min_off min v(rst) from=0.5u to=t_en_rise
meas tran dout_max_before max v(dout) from=0.5u to=t_en_rise
let t_settled = t_en_fall + 20n
meas tran dout_max_after max v(dout) from=t_settled
let t_idd = start + 12*period
let t_idd_end = t_idd + period
meas tran idd avg i(vvdd) from=t_idd to=t_idd_end

* FIGURES
let rst_release_periods = (t_rst_fall - t_sync)/period
let rst_assert_ns = (t_rst_rise - disable)*1e9
let dout_clear_ns = (t_dout_clear - disable)*1e9
let rst_disabled_min_v = rst_min_off
let dout_disabled_max_v = max(dout_max_before, dout_max_after)
let idd_ua = -idd*1e6

* DOUT AGAINST b
* dout is read an eighth of a period after each falling edge, where it must hold the b of that edge.
set tranplot = $curplot
linearize v(clk) v(en) v(b) v(rst) v(dout)
let half = vsup/2
let step = time[1] - time[0]
let k = 0
let errors = 0
let ones = 0
let zeros = 0
while k < 27
  let edge = floor((start + (k + 0.5)*period + 1n)/step + 0.5)
  let after = floor((start + (k + 0.625)*period)/step + 0.5)
  let running = (v(en)[edge] gt half) and (v(rst)[edge] lt half)
  let expected = running and (v(b)[edge] gt half)
  let seen = v(dout)[after] gt half
  let errors = errors + (seen ne expected)
  let ones = ones + (running and expected)
  let zeros = zeros + (running and not expected)
  let k = k + 1
end
set errors = "$&errors"
set ones = "$&ones"
set zeros = "$&zeros"
setplot $tranplot
let dout_errors = $errors

if ($ones gt 3) and ($zeros gt 3)
  print rst_release_periods rst_assert_ns rst_disabled_min_v dout_errors dout_clear_ns dout_disabled_max_v idd_ua
else
  echo "too few running periods with b high and low to judge dout"
end
.endc
.end
