.subckt bias en ibop1 ibop2 ibtrim vdd vss

* CORE
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 0.5 uA, the current density of the op-amp input pair
xp2a p2 pg rb rb sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ K = 4 units in their own well
xp2b p2 pg rb rb sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2c p2 pg rb rb sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp2d p2 pg rb rb sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrb vdd rb vss sky130_fd_pr__res_high_po_0p35 l=155 $ R_B, sets 0.48 uA at 27 C
xn1 n1 ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so that the rearm copy is a small fraction
xn2 ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODES
* Both branches and the outputs are cascoded, so every mirror device sees the
* drain voltage of its diode whatever the supply. Without them the core moved
* 10% between 1.62 and 1.98 V, and the trim step with it.
xn1c pg vnc n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2e ng vpc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcnp vnc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one tenth, feeds the stack for vnc
xcn1 vnc vnc cn vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two stacked diodes put vnc near 2 Vgs
xcn2 cn cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpn vpc ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one tenth, feeds the stack for vpc
xcp1 vpc vpc cp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ vpc near vdd less 2 Vsg
xcp2 cp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUTPUTS
xo1 o1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 0.5 uA each
xo2 o2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xo3 o3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
xo1c ibop1 vpc o1 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xo2c ibop2 vpc o2 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xo3c ibtrim vpc o3 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ENABLE
xip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsx arm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* arm starts low, so kick feeds ng until the core runs and xdp lifts arm.
* xme opens the kick path while en is low, so that holding arm low costs no current.
xdp arm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one tenth of the core, lifts arm once it runs
xdn1 arm ng dn1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/150 of the core, rearms if the core stops
xdn2 dn1 ng dn2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn3 dn2 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xca arm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds arm low through a slow supply ramp
xms kick arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme kick en ng vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A second kick lifts the cascode gate, which the core cannot bias while it is off
xms2 kick2 arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf kick2 en vnc vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
cw1 pg vss 10f
cw2 ng vss 5f
cw3 rb vss 3f
cw4 arm vss 3f
.ends
