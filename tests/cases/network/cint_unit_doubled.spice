* FIRST INTEGRATOR'S OWN NETWORK AROUND OPAMP1, HELD PHASE
* For the op-amp benches, whose rows judge the schematic while sr_integrator
* is drawn. Sizes as in cells/sr_integrator.spice, which a test compares.
* The deck drives inrp, inrn, dacp and dacn, and supplies vdd and ibtrim
* from the bias cell.
xcip1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcip2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcip3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcip4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcip5 vgp outn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcip6 vgp outn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcip7 vgp outn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcip8 vgp outn sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcin1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcin2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcin3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcin4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcin5 vgn outp sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcin6 vgn outp sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcin7 vgn outp sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
xcin8 vgn outp sky130_fd_pr__cap_mim_m3_1 w=77.8 l=38.9
xrip vgp inrp 0 sky130_fd_pr__res_high_po_0p35 l=994  $ Rin, ten units of 99.4
xrdp vgp dacp 0 sky130_fd_pr__res_high_po_0p35 l=1004  $ Rdac, ten units of 100.4
xrin vgn inrn 0 sky130_fd_pr__res_high_po_0p35 l=994
xrdn vgn dacn 0 sky130_fd_pr__res_high_po_0p35 l=1004

* wire and switch estimate
cvgp vgp 0 0.5p
cvgn vgn 0 0.5p

* TRIM DAC AT CODE 0
* It injects no current at code 0, but it loads ibtrim and the folding nodes
xtrim trim5 trim4 trim3 trim2 trim1 trim0 vrefp vrefn trimp trimn vti vti ibtrim vdd 0 trim_dac
vrp vrefpsrc 0 {vrefp}
rrp vrefpsrc vrefp 100
vrn vrefnsrc 0 {vrefn}
rrn vrefnsrc vrefn 100
rt5 trim5 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
