.subckt por en ibtrim por_n vdd vss

* ENABLE
* EN low opens the network, so the detector draws only leakage while the macro is off
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2 kOhm, under 1 mV of the trip

* SUPPLY NETWORK
* The two branches carry equal currents only where d equals Vbe1 + (R1/R3) dVbe,
* a bandgap sum near 1.2 V, and the divider scales it to the trip. The trip is
* therefore set by resistor ratios, the PNPs and one comparator offset, with
* no MOS threshold in it.
xrh top hy vss sky130_fd_pr__res_high_po_0p35 l=280 $ shorted once released, 120 mV of hysteresis
xrt hy d vss sky130_fd_pr__res_high_po_0p35 l=890 $ with xrh and xrb sets the rising trip near 1.49 V
xsh hy held top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb d e5 vss sky130_fd_pr__res_high_po_0p35 l=6000 $ 6 MOhm, divider current 0.16 uA at the trip
xr1 d e1 vss sky130_fd_pr__res_high_po_0p35 l=3680 $ R1, 0.1 uA a branch at the trip, 1290 um2 so that the pair matches to 0.1%
xr2 d x vss sky130_fd_pr__res_high_po_0p35 l=3680 $ as xr1
xr3 x e2 vss sky130_fd_pr__res_high_po_0p35 l=780 $ R3 sets the PTAT share; trip flat within 3 mV over -20 to 85 C
xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ centre unit of a 5 by 5 array
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2i vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2j vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2k vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2l vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2m vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2n vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2o vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2p vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2q vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2r vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2s vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2t vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2u vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2v vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2w vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2x vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* BIAS PRESENT
* xbs can sink three times the divider current at the trip, so e5 sits near
* ground once the bias runs at a third of its nominal value, and rises to d
* without it. The 15 to 25 mV left on e5 is part of the designed trip.
xbs e5 ibtrim vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the trim DAC's diode size, about 0.5 uA saturated
xgn g e5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp g e5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, e5 reaches only 0.8 vdd
xcg g vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* COMPARATOR
* Each mV of offset here is 12 mV of trip, so the pair is large and in weak
* inversion and the loads are long enough that their mismatch is divided down.
xct tail ibtrim vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 0.12 uA
xc1 m x tail vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6
xc2 o e1 tail vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.6 ps=12.6
xc3a m m m3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two in series act as l=40
xc3b m3 m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc4a o m o4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc4b o4 m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* o and m are shorted while EN is low or the supply is dead, so the stage
* restarts balanced. Pulling o to ground instead reversed xc2 and gave a false
* release when the short opened.
xequ o ub m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeqe o enb m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pn is low when the supply is past the trip. xc5 is five times a matched copy
* of the load, so a balanced stage reads as below the trip.
xc5 pn o vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc6 pn ibtrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 45 nA
xpu pn g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ below the trip while the bias is absent
xcp pn vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* SUPPLY ALIVE
* u is low below about 1.05 to 1.25 V. The comparator takes microseconds and
* its network is mute below the PNPs' turn-on, so a fast dip is caught here.
xuv u vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=14 ad=0.122 as=0.122 pd=1.42 ps=1.42
xus u ibtrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xubp ub u vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xubn ub u vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* held is a NAND of the four conditions. It rises at once, but falls only
* through a bias copy out of xch, in 10 to 25 us, so the comparator's errors
* during a fast supply step cannot release the logic. por_n is a NOR of held
* and ub, low-threshold like the u input, so that a dip to 0.6 V clears the
* logic within the dip's edge. por_n is pulled up only through xpc, a bias
* copy, so it cannot rise while the bias restarts after a short deep dip.
xokp ok pn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xokn ok pn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 held ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 held g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 held en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 held u vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1 held ok n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 g n2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n2 en n3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 n3 u n4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd n4 ibtrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 90 nA, several times the leakage of xp1 to xp4 at 85 C
xch held vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF to vdd, so held starts and stays with the supply
xrn pb ibtrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 45 nA, as xc6
xrp pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc pc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ por_n rises in 1 to 2 us, into the logic's AND gate with EN
xpa pa held pc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb por_n ub pa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna por_n held vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb por_n ub vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a dip clears at once, ahead of xch

* WIRE ESTIMATES
* x and e1 carry the same load, so that they lag a supply ramp alike
cwd d vss 10f
cwx x vss 5f
cwe1 e1 vss 5f
cwm m vss 3f
cwo o vss 3f
cwpn pn vss 3f
cwheld held vss 5f
cwpor por_n vss 10f
.ends
