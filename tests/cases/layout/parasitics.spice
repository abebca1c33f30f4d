* extracted core, parasitics only
.subckt small vgp vgn x1p x1n da db p1 p2b vss
X0 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=38.9 l=38.9
C0 vgp vss 100f
C1 vgn vss 99f
C2 p1 vgp 0.3f
C3 vgp p1 2e-16
C4 p2b vgn 0.7f
C5 da x1p 0.4f
C6 x1n da 1e-16
C7 db x1n 0.05f
C8 vgp vgp 5f
.ends
