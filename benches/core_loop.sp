drawn first integrator alone, loop gain in each held phase, Tian's method between od and out
.include ../cells/sr_integrator.spice
.param input_ac=0
.param vmid={vdd/2}
.include held_phase.spice

* INTEGRATOR
xint1 inp inn vrefp vrefn x1p x1n odp odn p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b rst t5 t4 t3 t2 t1 t0 ibop1 ibtrim vdd 0 sr_integrator

* BIAS
* The bias cell's outputs, 0.48 uA each, into the op-amp's and trim DAC's diodes
iop1 vdd ibop1 0.48u
itrim vdd ibtrim 0.48u

* PHASE LINES
* The phase generator's levels in each held phase, from CLK, with DOUT low,
* so phi2 steers the DAC through p2b0
bp1 p1src 0 v=v(clk)
bp1b p1bsrc 0 v={vdd}-v(clk)
bp2 p2src 0 v={vdd}-v(clk)
bp2b p2bsrc 0 v=v(clk)
rp1 p1src p1 1k
rp1b p1bsrc p1b 1k
rp2 p2src p2 1k
rp2b p2bsrc p2b 1k
rp2b0 p2src p2b0 1k
rp2b0b p2bsrc p2b0b 1k
vp2b1 p2b1 0 0
vp2b1b p2b1b 0 {vdd}

* NEXT STAGES
* R2 into the second integrator's virtual ground and Ra into the summing node,
* both held at mid-rail, and the wire to them
xr2p x1p vg2 0 sky130_fd_pr__res_high_po_0p35 l=6693
xr2n x1n vg2 0 sky130_fd_pr__res_high_po_0p35 l=6693
xrap x1p sum 0 sky130_fd_pr__res_high_po_0p35 l=2118
xran x1n sum 0 sky130_fd_pr__res_high_po_0p35 l=2118
vvg2 vg2 0 {vmid}
vsum sum 0 {vmid}
cwx1p x1p 0 30f
cwx1n x1n 0 30f

* PROBES BETWEEN THE OUTPUT-STAGE DRAINS AND THE LOADED OUTPUTS
vprp x1p odp dc 0 ac 0
vprn x1n odn dc 0 ac 0
iprp 0 x1p dc 0 ac 0
iprn 0 x1n dc 0 ac 0

.include held_phase_loop.control
.end
