* Capacitors on vgp only
.subckt half vg x out
cf vg out 1p
c1 vg x 2p
.ends half
xhalfp vgp xp outp half
rn vgn 0 10k
