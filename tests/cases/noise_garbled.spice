* Capacitor on a virtual ground with no value
.subckt half vg x out
cf vg out 1p
c1 vg x
.ends half
xhalfp vgp xp outp half
xhalfn vgn xn outn half
