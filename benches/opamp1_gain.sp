opamp1 DC gain in its integrator, differential servo
.include ../cells/integrator2.spice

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

* NEXT STAGES
.include integrator1_loads.spice

.control
set num_threads=1
save outp outn vgp vgn vdd servo
op
let out_cm_v = (v(outp)+v(outn))/2
let out_diff_v = v(outp)-v(outn)
let offset_mv = 1000*(v(vgp)-v(vgn))
print out_cm_v out_diff_v offset_mv
let railcount = (v(outp) lt 0.2) + (v(outn) lt 0.2) + (v(outp) gt v(vdd)-0.2) + (v(outn) gt v(vdd)-0.2) + (abs(v(servo)) gt 2*servo_limit)

* gain from the pins, so the feedback network drops out
ac dec 5 1m 10m
let gain = mag((v(outp)-v(outn))/(v(vgp)-v(vgn)))
if op1.railcount = 0
  let dc_gain_db = db(gain[0])
  print dc_gain_db
end
.endc
.end
