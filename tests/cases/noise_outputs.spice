* Resistors and capacitors on both outputs, with a weak path from the input source
.options temp=27
vxp xp 0 dc 0 ac 1
rx xp outp 1meg
rp outp 0 10k
cp outp 0 1p
rn outn 0 10k
cn outn 0 1p
