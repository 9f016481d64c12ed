* Switch resistors into sampling capacitors, both sides, every plate node with a DC path
.options temp=27
vxp xp 0 dc 0 ac 1
vxn xn 0 0
voutp outp 0 0
voutn outn 0 0
xhalfp vgp xp outp half
xhalfn vgn xn outn half

.subckt half vg x out
rswitch vg 0 10k
c1 vg x 2p
c2 vg bottom 2p
cf vg out 1p
rbottom bottom 0 5k
.ends half
