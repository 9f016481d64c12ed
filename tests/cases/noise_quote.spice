* Parameter with an open quote
.subckt half vg x out
cf vg out 1p
c1 vg x 2p
xm1 out g vg 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 ad='int((nf+1)/2) * W/nf * 0.29
.ends half
xhalfp vgp xp outp half
xhalfn vgn xn outn half
