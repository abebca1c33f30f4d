opamp1 DC gain in its integrator, differential servo

* OP-AMP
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

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd ibop1 ibop2 ibtrim vdd 0 bias
xd2 ibop2 ibop2 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ opamp2's bias diode, as no opamp2 is placed here

* INTEGRATOR NETWORK, HELD PHASE
.include integrator1_network.spice

* differential servo on the input sources, bench only, bounded to
* servo_limit so that the .op cannot settle on a runaway point
.param servo_limit=40m
.csparam servo_limit={servo_limit}
bsp inrp 0 v={vcm} - 0.5*{servo_limit}*tanh(v(servo)/{servo_limit})
bsn inrn 0 v={vcm} + 0.5*{servo_limit}*tanh(v(servo)/{servo_limit})
gservo 0 servo outp outn 1u
rservo servo 0 1g
cservo servo 0 1
vdacp dacp 0 {vcm} ac 0.5
vdacn dacn 0 {vcm} ac 0.5 180

* OUTPUT LOADS
* R2 into the second integrator's virtual ground and Ra into the summing node,
* both held at mid-rail, sized as in the integrator2 and summer cells. With
* the second integrator's own cell in reset as the load, Newton fell back to
* a transient op on 6 of 40 mismatch runs at ss and landed in the op-amp's
* second DC state, with both outputs at vdd.
xrsp outp sum 0 sky130_fd_pr__res_high_po_0p35 l=2119
xrsn outn sum 0 sky130_fd_pr__res_high_po_0p35 l=2119
xr2p outp vg2 0 sky130_fd_pr__res_high_po_0p35 l=6693
xr2n outn vg2 0 sky130_fd_pr__res_high_po_0p35 l=6693
vsum sum 0 {vdd/2}
vvg2 vg2 0 {vdd/2}
coutp outp 0 30f
coutn outn 0 30f

.control
set num_threads=1
save outp outn vgp vgn vdd servo

* OPERATING POINT AND GAIN, RETRIED OVER GMIN
* Newton fell back to a transient op on one mismatch run in 40 at ss, and
* that point's ac run read -69 dB. So the .op is retried with other junction gmin
* values until it is off the rails with the servo inside its bound, and the
* ac run, which builds its own operating point again, must show a gain above
* 40 dB. A run that no gmin serves prints no gain.
set held = 0
foreach conductance 1e-12 1e-10 1e-9 1e-11
  if $held = 0
    option gmin=$conductance
    op
    let out_cm_v = (v(outp)+v(outn))/2
    let out_diff_v = v(outp)-v(outn)
    let offset_mv = 1000*(v(vgp)-v(vgn))
    let railcount = (v(outp) lt 0.2) + (v(outn) lt 0.2) + (v(outp) gt v(vdd)-0.2) + (v(outn) gt v(vdd)-0.2) + (abs(v(servo)) gt 2*servo_limit)
    set railed = "$&railcount"
    set opplot = $curplot
    if $railed = 0

      * gain from the pins, so the feedback network drops out
      ac dec 5 1m 10m
      let gain = mag((v(outp)-v(outn))/(v(vgp)-v(vgn)))
      let gain_db = db(gain[0])
      let live = gain_db gt 40
      set held = "$&live"
      set gain_value = "$&gain_db"
      if $held = 0
        echo ac run at gmin $conductance rejected: $&gain_db dB
      end
    end
  end
end

if $held = 1
  setplot $opplot
  let dc_gain_db = $gain_value
  print out_cm_v out_diff_v offset_mv
  print dc_gain_db
else
  echo operating point rejected: no gmin gave a point off the rails with a live op-amp
end
.endc
.end
