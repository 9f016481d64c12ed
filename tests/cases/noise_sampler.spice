* sampler written for the noise estimate's tests
.subckt sampler vss vgp vgn outp outn xp xn ph1 ph1e ph2
XCF1 outp vgp sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XC1A vgp xp sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XC1B vgp xp sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XC2A vgp c2p sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XC2B vgp c2p sky130_fd_pr__cap_mim_m3_1 W=19.2
+ L=19.2 MF=1 m=1
XCF2 outn vgn sky130_fd_pr__cap_mim_m3_1 W=19.2 L=19.2 MF=1 m=1
XM1 outp ph1e vgp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
.ends
