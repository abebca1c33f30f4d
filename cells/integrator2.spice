.subckt integrator2 x1p x1n x2p x2n odp odn rst ib vdd vss

* INPUT RESISTORS
xr2a x1p vgp vss sky130_fd_pr__res_high_po_0p35 l=6693 $ 6.66 MOhm
xr2b x1n vgn vss sky130_fd_pr__res_high_po_0p35 l=6693

* INTEGRATING CAPACITORS
* x1p feeds the non-inverting input, so its charge returns from x2n and x2 integrates x1 with a positive sign.
xc2a vgp x2n sky130_fd_pr__cap_mim_m3_1 w=69.74 l=69.74 $ 9.77 pF
xc2b vgn x2p sky130_fd_pr__cap_mim_m3_1 w=69.74 l=69.74

* OP-AMP
xamp vgp vgn x2p x2n odp odn ib vdd vss opamp2

* RESET SWITCHES
xmi1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsna vgp rst x2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ an NMOS alone is weak near vdd/2 at ss
xmspa vgp rstb x2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsnb vgn rst x2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmspb vgn rstb x2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE ESTIMATES
cw1 vgp vss 5f
cw2 vgn vss 5f
cw3 rstb vss 2f
.ends
