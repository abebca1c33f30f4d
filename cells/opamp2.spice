.subckt opamp2 inp inn outp outn odp odn ib vdd vss

* BIAS
xm0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA reference diode
xm1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA first stage tail
xm9 ctail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ common-mode amplifier tail, near 0.25 uA

* INPUT PAIR
xm2a s1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, long for first-stage gain
xm2b s1n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FIRST STAGE LOADS
* Each load is two units of the common-mode diode, so it carries twice the diode current.
xm3a1 s1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps cmc above the amplifier tail at ss
xm3a2 s1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b1 s1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b2 s1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STAGE
xm5a odp s1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt leaves the input pair 0.5 V of drain headroom at ss
xm5b odn s1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm6a1 odp cmn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6a2 odp cmn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b1 odn cmn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b2 odn cmn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MILLER COMPENSATION
xrza s1p za vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kOhm, above 1/gm5, so the zero sits in the left half plane
xrzb s1n zb vss sky130_fd_pr__res_high_po_0p35 l=200
xcca za odp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccb zb odn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* COMMON-MODE SENSE
xrsa outp cms vss sky130_fd_pr__res_high_po_0p35 l=8040 $ 8 MOhm, light next to the 3.1 MOhm summer load
xrsb outn cms vss sky130_fd_pr__res_high_po_0p35 l=8040
xcsa outp cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ cancels the pole of the sense node
xcsb outn cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* COMMON-MODE REFERENCE
xrr1 vdd cmref vss sky130_fd_pr__res_high_po_0p35 l=5000 $ vdd/2 at 0.18 uA
xrr2 cmref vss vss sky130_fd_pr__res_high_po_0p35 l=5000
xcr cmref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* COMMON-MODE AMPLIFIER
xm7a cmc cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7b cmd cmref ctail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8a cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8b cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT SINK CONTROL
* The output sinks follow the common-mode amplifier as well, not a fixed bias. With a fixed sink, reset
* (input tied to output) has a second stable point with both outputs near vss and the input pair cut off.
xm10a cmn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm10b cmn cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm11 cmn cmn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATES
cw1 s1p vss 3f
cw2 s1n vss 3f
cw3 odp vss 5f
cw4 odn vss 5f
cw5 tail vss 2f
cw6 cmc vss 3f
cw7 cms vss 3f
.ends
