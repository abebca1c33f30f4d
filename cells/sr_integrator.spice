.subckt sr_integrator inp inn vrefp vrefn x1p x1n odp odn p1 p1b p2 p2b p2b1 p2b1b p2b0 p2b0b rst trim5 trim4 trim3 trim2 trim1 trim0 ibop1 ibtrim vdd vss

* INPUT RESISTORS
* 990k so that the 10k source makes the same 1 Meg as the DAC branch
* Ten series units a side, as drawn in the interleaved array
xrinp0 inp rinp1 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp1 rinp1 rinp2 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp2 rinp2 rinp3 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp3 rinp3 rinp4 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp4 rinp4 rinp5 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp5 rinp5 rinp6 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp6 rinp6 rinp7 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp7 rinp7 rinp8 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp8 rinp8 rinp9 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinp9 rinp9 ip vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn0 inn rinn1 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn1 rinn1 rinn2 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn2 rinn2 rinn3 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn3 rinn3 rinn4 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn4 rinn4 rinn5 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn5 rinn5 rinn6 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn6 rinn6 rinn7 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn7 rinn7 rinn8 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn8 rinn8 rinn9 vss sky130_fd_pr__res_high_po_0p35 l=99.4
xrinn9 rinn9 in vss sky130_fd_pr__res_high_po_0p35 l=99.4

* DAC RESISTORS
* Never switched at the reference end, so VREFP sees a constant load
* 1 Meg, c1 = T/(2 Rdac Cint), ten series units a side as drawn
xrdacp0 vrefp rdacp1 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp1 rdacp1 rdacp2 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp2 rdacp2 rdacp3 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp3 rdacp3 rdacp4 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp4 rdacp4 rdacp5 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp5 rdacp5 rdacp6 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp6 rdacp6 rdacp7 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp7 rdacp7 rdacp8 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp8 rdacp8 rdacp9 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacp9 rdacp9 da vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn0 vrefn rdacn1 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn1 rdacn1 rdacn2 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn2 rdacn2 rdacn3 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn3 rdacn3 rdacn4 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn4 rdacn4 rdacn5 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn5 rdacn5 rdacn6 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn6 rdacn6 rdacn7 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn7 rdacn7 rdacn8 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn8 rdacn8 rdacn9 vss sky130_fd_pr__res_high_po_0p35 l=100.4
xrdacn9 rdacn9 db vss sky130_fd_pr__res_high_po_0p35 l=100.4

* PHI1 INPUT SWITCHES
* Half-micron gates, because off-state leakage from minimum-length switches at
* the virtual ground leaked the integrator below 1 Hz
xmsipn ip p1 vgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsipp ip p1b vgp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsinn in p1 vgn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinp in p1b vgn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHI2 INPUT DUMP
* The input resistors are shorted together while the DAC runs, so the source sees one load in both phases
xmdmin ip p2 in vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdmip ip p2b in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHI2 DAC SWITCHES
* With b high VREFP's branch goes to vgn, which pulls x1 down against the input
xmdap1n da p2b1 vgn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdap1p da p2b1b vgn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdbp1n db p2b1 vgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdbp1p db p2b1b vgp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdap0n da p2b0 vgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdap0p da p2b0b vgp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdbp0n db p2b0 vgn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdbp0p db p2b0b vgn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHI1 DAC DUMP
xmdmdn da p1 db vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdmdp da p1b db vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INTEGRATING CAPACITORS
* 24.4 pF a side as eight 3.05 pF units, each its own instance for the common-centroid array
xcia0 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9  $ top plate on the virtual ground, bottom plate on the driven output
xcia1 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcia2 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcia3 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcia4 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcia5 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcia6 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcia7 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcib0 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcib1 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcib2 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcib3 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcib4 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcib5 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcib6 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcib7 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9

* RESET
* The two virtual grounds are shorted together, and so are the two outputs, so
* the resistors hold the input common mode at 0.6 V and the common-mode loop
* sets the output's. A reset from each virtual ground to its output put the
* op-amp in unity gain with its input common mode equal to its output's, and
* from a start near VDD the input pair cut off and both outputs stayed there.
xmrbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset inverter
xmrbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrgn vgn rst vgp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrgp vgn rstb vgp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmron x1p rst x1n vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrop x1p rstb x1n vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ANTENNA DIODES
* The trim lines run long on met3 to the trim DAC's small steering gates
xdant0 vss trim0 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdant1 vss trim1 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdant2 vss trim2 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdant3 vss trim3 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdant4 vss trim4 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
xdant5 vss trim5 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* OP-AMP AND TRIM
xop vgp vgn x1p x1n odp odn trimp trimn ibop1 vdd vss opamp1
xtrim trim5 trim4 trim3 trim2 trim1 trim0 vrefp vrefn trimp trimn vti vti ibtrim vdd vss trim_dac

.ends sr_integrator
