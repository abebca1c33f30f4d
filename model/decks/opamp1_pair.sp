opamp1 input pair at its operating point, schematic, inputs at common mode
.include @HEADER@
.include @NETLIST@

* OP-AMP
* Outputs return to the opposite inputs through 100 MOhm against 1 MOhm to
* common mode, so the inputs sit within a few millivolts of vcm as the
* virtual grounds do in operation.
xdut vgp vgn outp outn outp outn trimp trimn ibop1 vdd 0 opamp1
rfp outn vgp 100meg
rfn outp vgn 100meg
rgp vgp cm 1meg
rgn vgn cm 1meg
vcm cm 0 {vcm}
.nodeset v(vgp)={vcm} v(vgn)={vcm} v(outp)={vdd/2} v(outn)={vdd/2}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd ibop1 ibop2 ibtrim vdd 0 bias
xd2 ibop2 ibop2 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdt ibtrim ibtrim 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

.control
set num_threads=1
op
let pair_vgp = v(vgp)
let pair_vgn = v(vgn)
let pair_outp = v(outp)
let pair_outn = v(outn)
let pair_vdd = v(vdd)
let pair_id1 = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let pair_id2 = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let pair_gm1 = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_gm2 = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
print pair_vgp pair_vgn pair_outp pair_outn pair_vdd pair_id1 pair_id2 pair_gm1 pair_gm2
.endc
.end
