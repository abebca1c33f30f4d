first integrator noise, .noise in one held phase
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator2.spice
.include @ROOT@/benches/integrator1_fixture.spice
.param input_ac=1
.include @ROOT@/benches/held_phase.spice
.nodeset v(x2p)=0.9 v(x2n)=0.9 v(xbias.pg)=1.3 v(xbias.ng)=0.53 v(b)=1.6 v(bb)=0
* held_phase.spice hints four op-amp nets by their schematic names, which
* signoff renames for the extracted netlist in deck benches alone. The
* extracted names are given here too, and ngspice ignores whichever set is
* absent.
.nodeset v(xint1.xop_tail)=1.1 v(xint1.xop_o1p)=0.8 v(xint1.xop_o1n)=0.8 v(xint1.xop_ncm)=0.6

* OUTPUT-STAGE DRAINS JOINED
vjp odp x1p 0
vjn odn x1n 0

.control
set num_threads=1
set noaskquit

* ONE PHASE A SESSION
* The inputs are dumped in phi2, so there the noise is referred to VREFP, whose
* gain the reduction checks. Run after phi1 in one session, that .noise made
* its own operating point with no op-amp gain, though the .op just accepted
* was sound, so each phase is a deck of its own.
set phase = @PHASE@
if $phase = 2
  alter vclk dc = 0
  alter @vip[acmag] = 0
  alter @vrp[acmag] = 1
end

* OPERATING POINT
* The same gmin retry and acceptance as the loop bench's control file, which
* also runs the loop analyses and so cannot be shared here.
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
    let gmin_s = $conductance
  end
end
print out_cm_v out_diff_v servo_mv vg_error_mv rail_margin_v gmin_s

* NOISE
* The .noise analysis makes its own operating point, which need not be the
* one accepted above. Its input-referred spectrum gives the signal gain at
* that same point, and the reduction checks that gain against R*Cint.
if $phase = 1
  noise v(x1p, x1n) vip dec 20 0.4 250
else
  noise v(x1p, x1n) vrp dec 20 0.4 250
end
setplot previous
if $held = 1
  wrdata noise_phi{$phase}.dat onoise_spectrum
  wrdata input_phi{$phase}.dat inoise_spectrum
else
  echo held-phase point of phi$phase rejected: no gmin gave a DC point off the rails with the servo inside its bound
end
.endc
.end
