* SECOND INTEGRATOR WITH ITS BIAS AND LOADS
* Shared by the second integrator's decks, which set xcm, step, closed,
* drive, flip and release, and drive en.

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias en ibop1 ibop2 ibtrim vdd 0 bias
xd1 ibop1 ibop1 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdt ibtrim ibtrim 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

* X1 DRIVE
* The zero-volt sources carry the R2 current alone
vx1p dx1p 0 pwl(0 {xcm + step} {drive} {xcm + step} {drive + 2n} {xcm + 0.8} {flip} {xcm + 0.8} {flip + 2n} {xcm - 0.8})
vx1n dx1n 0 pwl(0 {xcm - step} {drive} {xcm - step} {drive + 2n} {xcm - 0.8} {flip} {xcm - 0.8} {flip + 2n} {xcm + 0.8})
vap dx1p x1p 0
van dx1n x1n 0

* INTEGRATOR AND RESET
xint x1p x1n x2p x2n x2p x2n rst ibop2 vdd 0 integrator2
vrst drst 0 pwl(0 {closed} {release} {closed} {release + 2n} 0)
rrst drst rst 1k

* LOADS
* The summer's x1 inputs sit at vdd/2, so x2 sees Ra + Rb to common mode
vsx1 dsx1 0 {xcm}
rsx1p dsx1 sx1p 10
rsx1n dsx1 sx1n 10
xsum sx1p sx1n x2p x2n sump sumn 0 summer
xcmp sump sumn clk q qb vdd 0 comparator
vclk clk 0 0
cq q 0 5f
cqb qb 0 3f
cwx2p x2p 0 20f
cwx2n x2n 0 20f
