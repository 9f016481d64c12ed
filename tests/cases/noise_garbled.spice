* sampler with a capacitor that has no length
.subckt sampler vss vgp vgn outp outn xp xn ph1 ph1e ph2
XCF1 outp vgp sky130_fd_pr__cap_mim_m3_1 W=19.2 MF=1 m=1
.ends
