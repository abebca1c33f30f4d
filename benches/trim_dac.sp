trim DAC step at the input and its drift over supply and temperature
* opamp1 runs with a resistive gain of 11 so that the trim current shows as an
* output voltage; the step is doubled because the modulator sees the op-amp
* offset in both phases

* BIAS, OP-AMP AND TRIM DAC
xbias en ibop1 ibop2 ibtrim vdd 0 bias
xop vgp vgn x1p x1n x1p x1n trimp trimn ibop1 vdd 0 opamp1
xtrim t5 t4 t3 t2 t1 t0 vrefp vrefn trimp trimn vti vti ibtrim vdd 0 trim_dac

* WIRE ESTIMATES OF THE OP-AMP SCHEMATIC
* The drawn op-amp carries its own wiring once extracted; its schematic,
* simulated here, gets these instead
cwtrimp trimp 0 10f
cwtrimn trimn 0 10f
cwo1p xop.o1p 0 5f
cwo1n xop.o1n 0 5f
cwtail xop.tail 0 5f
cwncm xop.ncm 0 5f
cwcmd xop.cmd 0 5f

* WIRE ESTIMATES OF THE TRIM DAC SCHEMATIC
cwpgate xtrim.pgate 0 20f
cwpcas xtrim.pcas 0 10f
cwfbout vti 0 5f
cwgate xtrim.gate 0 3f
xload2 ibop2 ibop2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GAIN OF 11
xrip cm vgp 0 sky130_fd_pr__res_high_po_0p35 l=1004
xrin cm vgn 0 sky130_fd_pr__res_high_po_0p35 l=1004
xrfp x1n vgp 0 sky130_fd_pr__res_high_po_0p35 l=10044
xrfn x1p vgn 0 sky130_fd_pr__res_high_po_0p35 l=10044

* SOURCES
vsup vdd 0 {vdd}
ven en 0 {vdd}
vcm cm 0 {vcm}
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100
vt5 t5src 0 0
rt5 t5src t5 1k
vt4 t4src 0 0
rt4 t4src t4 1k
vt3 t3src 0 0
rt3 t3src t3 1k
vt2 t2src 0 0
rt2 t2src t2 1k
vt1 t1src 0 0
rt1 t1src t1 1k
vt0 t0src 0 0
rt0 t0src t0 1k

.options rshunt=1e12
.control
set num_threads=1
set noaskquit

* CONDITIONS
* 0 is 27 C and 1.8 V, then the four supply and temperature ends
set condition = 0
set worst = 0
dowhile $condition lt 5
  if $condition = 0
    alter vsup dc = 1.8
    option temp = 27
  end
  if $condition = 1
    alter vsup dc = 1.62
    option temp = -20
  end
  if $condition = 2
    alter vsup dc = 1.62
    option temp = 85
  end
  if $condition = 3
    alter vsup dc = 1.98
    option temp = -20
  end
  if $condition = 4
    alter vsup dc = 1.98
    option temp = 85
  end
  let supply = @vsup[dc]
  set supply = "$&supply"
  alter ven dc = $supply

  * CODE 0
  let level = 0*$supply
  alter vt5 dc = $&level
  let level = 0*$supply
  alter vt4 dc = $&level
  let level = 0*$supply
  alter vt3 dc = $&level
  let level = 0*$supply
  alter vt2 dc = $&level
  let level = 0*$supply
  alter vt1 dc = $&level
  let level = 0*$supply
  alter vt0 dc = $&level
  op
  let out = v(x1p) - v(x1n)
  set zero = "$&out"

  * CODE +16
  let level = 0*$supply
  alter vt5 dc = $&level
  let level = 1*$supply
  alter vt4 dc = $&level
  let level = 0*$supply
  alter vt3 dc = $&level
  let level = 0*$supply
  alter vt2 dc = $&level
  let level = 0*$supply
  alter vt1 dc = $&level
  let level = 0*$supply
  alter vt0 dc = $&level
  op
  let out = v(x1p) - v(x1n)
  set p16 = "$&out"

  * CODE -16
  let level = 1*$supply
  alter vt5 dc = $&level
  let level = 1*$supply
  alter vt4 dc = $&level
  let level = 0*$supply
  alter vt3 dc = $&level
  let level = 0*$supply
  alter vt2 dc = $&level
  let level = 0*$supply
  alter vt1 dc = $&level
  let level = 0*$supply
  alter vt0 dc = $&level
  op
  let out = v(x1p) - v(x1n)
  set n16 = "$&out"

  * CODE +31
  let level = 0*$supply
  alter vt5 dc = $&level
  let level = 1*$supply
  alter vt4 dc = $&level
  let level = 1*$supply
  alter vt3 dc = $&level
  let level = 1*$supply
  alter vt2 dc = $&level
  let level = 1*$supply
  alter vt1 dc = $&level
  let level = 1*$supply
  alter vt0 dc = $&level
  op
  let out = v(x1p) - v(x1n)
  set p31 = "$&out"

  * CODE -31
  let level = 1*$supply
  alter vt5 dc = $&level
  let level = 1*$supply
  alter vt4 dc = $&level
  let level = 1*$supply
  alter vt3 dc = $&level
  let level = 1*$supply
  alter vt2 dc = $&level
  let level = 1*$supply
  alter vt1 dc = $&level
  let level = 1*$supply
  alter vt0 dc = $&level
  op
  let out = v(x1p) - v(x1n)
  set n31 = "$&out"

  * STEPS AT THE INPUT, IN MV
  let step = 2*($p16 - $zero)/11/16*1000
  set step_p16 = "$&step"
  let step = 2*($n16 - $zero)/11/-16*1000
  set step_n16 = "$&step"
  let step = 2*($p31 - $zero)/11/31*1000
  set step_p31 = "$&step"
  let step = 2*($n31 - $zero)/11/-31*1000
  set step_n31 = "$&step"
  if $condition = 0
    set nominal_p16 = $step_p16
    set nominal_n16 = $step_n16
    set nominal_p31 = $step_p31
    set nominal_n31 = $step_n31
    let lsb_mv = $step_p16
    print lsb_mv
  end
  echo cond $condition p16 $step_p16 n16 $step_n16 p31 $step_p31 n31 $step_n31
  let drift = abs($step_p16/$nominal_p16 - 1)*100
  let worst = ($worst gt drift)*$worst + ($worst le drift)*drift
  set worst = "$&worst"
  let drift = abs($step_n16/$nominal_n16 - 1)*100
  let worst = ($worst gt drift)*$worst + ($worst le drift)*drift
  set worst = "$&worst"
  let drift = abs($step_p31/$nominal_p31 - 1)*100
  let worst = ($worst gt drift)*$worst + ($worst le drift)*drift
  set worst = "$&worst"
  let drift = abs($step_n31/$nominal_n31 - 1)*100
  let worst = ($worst gt drift)*$worst + ($worst le drift)*drift
  set worst = "$&worst"
  let condition = $condition + 1
  set condition = "$&condition"
end

let step_drift_pct = $worst
print step_drift_pct
.endc
.end
