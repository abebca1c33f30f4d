.subckt summer x1p x1n x2p x2n sump sumn vss

* WEIGHTS
xrap x1p sump vss sky130_fd_pr__res_high_po_0p35 l=2119 $ 2.11 MOhm, k1
xran x1n sumn vss sky130_fd_pr__res_high_po_0p35 l=2119
xrbp x2p sump vss sky130_fd_pr__res_high_po_0p35 l=1004 $ 1.00 MOhm, k2
xrbn x2n sumn vss sky130_fd_pr__res_high_po_0p35 l=1004

* KICKBACK FILTER
* 0.2 pF against 0.68 MOhm is a 0.14 us lag, 1.4 % of the clock period, and holds a comparator kick to a few mV.
xckp sump vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xckn sumn vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* WIRE ESTIMATES
cw1 sump vss 3f
cw2 sumn vss 3f
.ends
