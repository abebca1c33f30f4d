.subckt comparator inp inn clk q qb vdd vss

* TAIL
* A weak tail and small capacitors on the integrating and latch nodes stretch
* the decision over a few ns. With 1 fF nodes it took 0.3 ns, less than one
* time step of a transient at reltol 1e-3, and the decision followed the
* solver's error by up to 40 mV. It now takes 36 ns at ss.
xm0 tn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR
xm1 xp inp tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset sigma near 4 mV
xm2 xn inn tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DECISION TIMING CAPACITORS
xcxp xp vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ 30 fF
xcxn xn vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcap ap vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  $ 20 fF
xcan an vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* LATCH
xm3 ap an xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 an ap xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 ap an vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 an ap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
xm7 ap clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm8 an clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* The latch outputs see two identical inverters, both low during reset. The SR gates directly on ap and an
* would load them by the held state and give the comparator a memory of its last decision.
* Their threshold is set low, because both latch nodes dip together before one
* recovers. With a mid-supply threshold a 100 mV input at ff set q and then
* cleared it again.
xm11 set ap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm12 set ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 clr an vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14 clr an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
xm15 pq clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, twice the width
xm16 q qb pq vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm17 q clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm18 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm19 pqb set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm20 qb q pqb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm21 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm22 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE ESTIMATES
cw1 ap vss 2f
cw2 an vss 2f
cw3 xp vss 1f
cw4 xn vss 1f
cw5 tn vss 1f
cw6 q vss 3f
cw7 qb vss 3f
cw8 set vss 1f
cw9 clr vss 1f
.ends
