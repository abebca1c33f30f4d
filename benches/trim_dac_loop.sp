trim DAC V-to-I amplifier loop gain
* The loop is opened between the top of R_T (fbout, driven by the follower's
* source) and the amplifier's gate input (fbin), so voltage injection alone
* is exact there

xbias en ibop1 ibop2 ibtrim vdd 0 bias
xop vgp vgn x1p x1n x1p x1n trimp trimn ibop1 vdd 0 opamp1
xtrim t5 t4 t3 t2 t1 t0 vrefp vrefn trimp trimn fbin fbout ibtrim vdd 0 trim_dac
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
ac dec 40 10 1g
let loop = -v(fbout)/v(fbin)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=unity_gain_hz
let phase_margin_deg = 180 + crossing_deg
let dc_loop_db = loop_db[0]
print dc_loop_db phase_margin_deg
.endc
.end
