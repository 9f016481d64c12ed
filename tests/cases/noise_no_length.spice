* Kit capacitor with no length
.subckt half vg x out
xcf vg out sky130_fd_pr__cap_mim_m3_1 w=23.5 mf=1 m=1
c1 vg x 2p
.ends half
xhalfp vgp xp outp half
xhalfn vgn xn outn half
