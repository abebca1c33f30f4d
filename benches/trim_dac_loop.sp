trim DAC V-to-I amplifier loop gain
* The loop is opened between the top of R_T (fbout, driven by the follower's
* source) and the amplifier's gate input (fbin), so voltage injection alone
* is exact there

xbias en ibop1 ibop2 ibtrim vdd 0 bias
xop vgp vgn x1p x1n x1p x1n trimp trimn ibop1 vdd 0 opamp1
xtrim t5 t4 t3 t2 t1 t0 vrefp vrefn trimp trimn fbin fbout ibtrim vdd 0 trim_dac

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
cwfbout fbout 0 5f
cwgate xtrim.gate 0 3f
xload2 ibop2 ibop2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrip cm vgp 0 sky130_fd_pr__res_high_po_0p35 l=1004
xrin cm vgn 0 sky130_fd_pr__res_high_po_0p35 l=1004
xrfp x1n vgp 0 sky130_fd_pr__res_high_po_0p35 l=10044
xrfn x1p vgn 0 sky130_fd_pr__res_high_po_0p35 l=10044

vsup vdd 0 {vdd}
ven en 0 {vdd}
vcm cm 0 {vcm}
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100

* FULL CODE, THE HEAVIEST LOAD ON THE MIRROR
vtp tpsrc 0 {vdd}
rt4 tpsrc t4 1k
rt3 tpsrc t3 1k
rt2 tpsrc t2 1k
rt1 tpsrc t1 1k
rt0 tpsrc t0 1k
vtn tnsrc 0 0
rt5 tnsrc t5 1k

vprobe fbin fbout dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
* The loop is closed at DC through the probe, so R_T's top must sit on the
* quarter tap and the follower's gate inside the supply. Otherwise no loop
* data is written.
op
let tap_error_mv = 1000*abs(v(fbout) - v(xtrim.tap1))
let gate_margin_v = min(v(xtrim.gate), v(vdd) - v(xtrim.gate))
let ok = (tap_error_mv lt 10)*(gate_margin_v gt 0.1)
set held = "$&ok"
if $held = 1
  print tap_error_mv gate_margin_v
else
  echo operating point rejected: R_T's top $&tap_error_mv mV off the tap, follower gate $&gate_margin_v V from a rail
end

* LOOP GAIN
ac dec 40 10 1g
let loop = -v(fbout)/v(fbin)
if $held = 1
  let dc_loop_db = db(loop[0])
  print dc_loop_db
  wrdata loop.dat loop
end
.endc
.end
