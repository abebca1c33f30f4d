.subckt por en ibtrim por_n vdd vss

* SUPPLY SENSE
* The stack current (vdd - Vsg)/R_S is compared with a copy of the bias
* current. The bias is PTAT, so the trip Vsg + 5*I_b*R_S gains about as much
* from its resistor term over temperature as it loses from Vsg.
xsd sg sg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five units of xsu, so the 1:5 ratio holds whatever the narrow-width shift
xrs sg rs vss sky130_fd_pr__res_high_po_0p35 l=2090 $ R_S, 2.3 MOhm, puts the rising trip near 1.45 V
xse rs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack off while EN is low, a few mV drop at 0.6 uA

* BIAS COPIES
* ibtrim is the gate of the trim DAC's input diode, so these sinks copy the bias
* current without a port of their own. They share its width effect poorly, so
* each takes about 87 nA rather than a quarter of 0.43 uA.
xbb up ibtrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the trim diode's width, the supply comparison
xba idle ibtrim vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same copy for the bias-present comparison

* SUPPLY COMPARISON
* up rises once a fifth of the stack current beats the bias copy
xsu up sg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit of the stack diode
xsh hys sg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a fifth of xsu, about 150 mV of hysteresis
xss up held hys vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, adds xsh once released
xcu up vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds up low while the supply ramps

* BIAS-PRESENT COMPARISON
* idle stays high until the bias copy beats a small share of the stack current
xsi idle sg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit, so the bias copy must reach about half its value at the trip
xpi idle en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, the bias counts as absent while EN is low
xci idle vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds idle high while the supply ramps

* OUTPUT
* por_n is up and not idle. Low-threshold devices keep the gates switching at
* 0.6 V, so that a dip clears the logic while it lasts.
xiup down up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long gate, up moves slowly and this limits the crossing current
xiun down up vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long gate, as xiup
xnp1 nor1 down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long gate, idle moves slowly too
xnp2 ready idle nor1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnp1
xnn1 ready down vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xnp1
xnn2 ready idle vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xnp1
xhp held ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives xss and the output stage only
xhn held ready vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xhp
xop por_n held vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic's and2 input and its wire
xon por_n held vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xop

* WIRE ESTIMATES
cwsg sg vss 5f
cwup up vss 3f
cwidle idle vss 3f
cwpor por_n vss 10f
.ends
