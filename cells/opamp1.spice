.subckt opamp1 inp inn outp outn odp odn trimp trimn ibop1 vdd vss

* BIAS
xnb1 ibop1 ibop1 nb1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ takes 0.5 uA, one third of a folding sink
xnb2 nb1 ibop1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ 0.5 uA, every pmos source is this 0.25 uA unit
xnpb1 pb ibop1 npb vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnpb2 npb ibop1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

* CASCODE BIAS
xpnc ncas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.25 uA
xnc1 ncas ncas nc1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved, puts the folding nodes near 0.35 V
xnc2 nc1 ncas nc2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc3 nc2 ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc1 pc1 pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starved, keeps the top sources 0.4 V from vdd
xpc2 pcas pcas pc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpc1 pcas ibop1 npc vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 0.25 uA
xnpc2 npc ibop1 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=20 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* INPUT PAIR
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 2 uA
xm1 trimp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58 $ near weak inversion at 1 uA, 400 um2 for offset and flicker
xm2 trimn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.58 ps=200.58

* FOLDED CASCODE
* A current into trimp reads as inp lower by I/gm1, so it pulls outp down.
xs1a trimp ibop1 s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3 $ 1.5 uA, 300 um2 and 40 um long against flicker
xs1b s1 ibop1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3
xs2a trimn ibop1 s2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3
xs2b s2 ibop1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3
xc1 o1p ncas trimp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 o1n ncas trimn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp1 o1p pcas tpp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp2 o1n pcas tpn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 tpp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fixed 0.25 uA
xt2 tpn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xk1 tpp cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.25 uA steered by the common-mode loop
xk2 tpn cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUTPUT STAGE
xd1 odp o1p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1.5 uA near weak inversion for the output pole
xd2 odn o1n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xl1a odp ibop1 l1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3
xl1b l1 ibop1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3
xl2a odn ibop1 l2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3
xl2b l2 ibop1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=3

* MILLER COMPENSATION
xrz1 o1p z1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kOhm, well above 1/gm of the output stage, so the zero sits in the left half plane
xrz2 o1n z2 vss sky130_fd_pr__res_high_po_0p35 l=50
xcc1 z1 odp sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF, about 500 kHz crossing in the integrator
xcc2 z2 odn sky130_fd_pr__cap_mim_m3_1 w=47 l=47

* COMMON-MODE FEEDBACK
* The sensed common mode is taken at two thirds and compared with vdd/3. At
* full scale the pair's sources rose above the diode drain, the pair cut off,
* and both outputs latched at vdd, a second stable state that a held-phase .op
* and a transient from a high start both found at ss.
xrs1 outp ncm vss sky130_fd_pr__res_high_po_0p35 l=1940 $ 2 MOhm sensing
xrs2 outn ncm vss sky130_fd_pr__res_high_po_0p35 l=1940
xrs3 ncm vss vss sky130_fd_pr__res_high_po_0p35 l=1940 $ ncm at two thirds of the output common mode
xvr1 vdd vr1 vss sky130_fd_pr__res_high_po_0p35 l=5000 $ vdd/3 at 0.12 uA
xvr2 vr1 vref vss sky130_fd_pr__res_high_po_0p35 l=5000
xvr3 vref vss vss sky130_fd_pr__res_high_po_0p35 l=5000
xe1 cmd ncm ce vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2 cmo vref ce vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xet1 ce ibop1 et vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.5 uA
xet2 et ibop1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcmd cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmo cmo cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
