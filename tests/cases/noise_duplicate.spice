* One capacitor line written twice
.subckt half vg x out
cf vg out 1p
c1 vg x 2p
c1 vg x 2p
.ends half
xhalfp vgp xp outp half
xhalfn vgn xn outn half
