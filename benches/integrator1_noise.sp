first integrator input noise, .noise in each held phase
.include ../cells/sr_integrator.spice
.include ../cells/integrator2.spice
.include integrator1_fixture.spice
.param input_ac=1
.include held_phase.spice
.nodeset v(x2p)=0.9 v(x2n)=0.9 v(xbias.pg)=1.3 v(xbias.ng)=0.53 v(b)=1.6 v(bb)=0

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

.control
set num_threads=1
set noaskquit

foreach phase 1 2
  if $phase = 2
    alter vclk dc = 0
  end

  * OPERATING POINT
  * Retried with other junction gmin values until it is a DC point off the
  * rails, as in the loop bench. A railed or failed point makes the noise
  * meaningless, so the spectra are withheld and the total cannot be formed.
  set held = 0
  foreach conductance 1e-12 1e-10 1e-9 1e-11
    if $held = 0
      option gmin=$conductance
      op
      let out_cm_v = (v(x1p) + v(x1n))/2
      let out_diff_v = v(x1p) - v(x1n)
      let top = max(max(max(v(x1p), v(x1n)), max(v(xint1.vgp), v(xint1.vgn))), max(v(inp), v(inn)))
      let bottom = min(min(min(v(x1p), v(x1n)), min(v(xint1.vgp), v(xint1.vgn))), min(v(inp), v(inn)))
      let rail_margin_v = min(bottom, v(vdd) - top)
      let servo_mv = 1000*v(correction)
      let vg_error_mv = 1000*max(abs(v(xint1.vgp) - vcm_level), abs(v(xint1.vgn) - vcm_level))
      let ok = (rail_margin_v ge 0.2)*(abs(v(servo)) lt 2*servo_limit)*(vg_error_mv lt 50)
      set held = "$&ok"
    end
  end
  if $held = 1
    print out_cm_v out_diff_v servo_mv vg_error_mv rail_margin_v
  else
    echo last point tried in phi$phase: rail margin $&rail_margin_v V, servo $&servo_mv mV, virtual-ground error $&vg_error_mv mV
  end

  noise v(x1p, x1n) vip dec 20 0.4 250
  setplot previous
  if $held = 1
    wrdata noise_phi{$phase}.dat onoise_spectrum
  else
    echo held-phase point of phi$phase rejected: no gmin gave a DC point off the rails with the servo inside its bound
  end
  if $phase = 1
    ac dec 20 0.4 250
    let gain = mag(v(x1p) - v(x1n))
    if $held = 1
      wrdata gain_phi1.dat gain
    end
  end
end
.endc
.end
