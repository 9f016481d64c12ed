* leak: test mux off, each terminal in turn at 0 V and at vdd with the others opposite

vsupply vdd 0 {vdd}
ven en 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
* interlock open, the worst case for the virtual-ground channels
vph1e ph1e 0 {vdd}

* Ten states of 1 us: outp low, outp high, outn low, ... atest high
voutp outp 0 pwl(0 0 0.01u 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u {vdd} 3u {vdd} 3.01u 0 4u 0
+ 4.01u {vdd} 5u {vdd} 5.01u 0 6u 0 6.01u {vdd} 7u {vdd} 7.01u 0 8u 0 8.01u {vdd} 9u
+ {vdd} 9.01u 0 10u 0)
voutn outn 0 pwl(0 {vdd} 0.01u {vdd} 1u {vdd} 1.01u 0 2u 0 2.01u 0 3u 0 3.01u {vdd} 4u
+ {vdd} 4.01u {vdd} 5u {vdd} 5.01u 0 6u 0 6.01u {vdd} 7u {vdd} 7.01u 0 8u 0 8.01u {vdd}
+ 9u {vdd} 9.01u 0 10u 0)
vvgp vgp 0 pwl(0 {vdd} 0.01u {vdd} 1u {vdd} 1.01u 0 2u 0 2.01u {vdd} 3u {vdd} 3.01u 0 4u
+ 0 4.01u 0 5u 0 5.01u {vdd} 6u {vdd} 6.01u {vdd} 7u {vdd} 7.01u 0 8u 0 8.01u {vdd} 9u
+ {vdd} 9.01u 0 10u 0)
vvgn vgn 0 pwl(0 {vdd} 0.01u {vdd} 1u {vdd} 1.01u 0 2u 0 2.01u {vdd} 3u {vdd} 3.01u 0 4u
+ 0 4.01u {vdd} 5u {vdd} 5.01u 0 6u 0 6.01u 0 7u 0 7.01u {vdd} 8u {vdd} 8.01u {vdd} 9u
+ {vdd} 9.01u 0 10u 0)
vatest atest 0 pwl(0 {vdd} 0.01u {vdd} 1u {vdd} 1.01u 0 2u 0 2.01u {vdd} 3u {vdd} 3.01u
+ 0 4u 0 4.01u {vdd} 5u {vdd} 5.01u 0 6u 0 6.01u {vdd} 7u {vdd} 7.01u 0 8u 0 8.01u 0 9u
+ 0 9.01u {vdd} 10u {vdd})

xdut vdd 0 outp outn vgp vgn atest en sel0 sel1 ph1e mux

.control
* Gear integration, because the trapezoidal rule leaves the edge current of each
* terminal ringing for microseconds, far above the real leakage
option method=gear
tran 2n 10u

* Largest terminal current at each instant, max(a, b) = (a + b + |a - b|)/2
let ia = abs(i(voutp))
let ib = abs(i(voutn))
let ic = abs(i(vvgp))
let id = abs(i(vvgn))
let ie = abs(i(vatest))
let ivg = (ic + id + abs(ic - id))/2
let iab = (ia + ib + abs(ia - ib))/2
let iabe = (iab + ie + abs(iab - ie))/2
let iall = (iabe + ivg + abs(iabe - ivg))/2

* Each state at its end, once the edge currents have died away
meas tran s0 find iall at=0.99u
meas tran s1 find iall at=1.99u
meas tran s2 find iall at=2.99u
meas tran s3 find iall at=3.99u
meas tran s4 find iall at=4.99u
meas tran s5 find iall at=5.99u
meas tran s6 find iall at=6.99u
meas tran s7 find iall at=7.99u
meas tran s8 find iall at=8.99u
meas tran s9 find iall at=9.99u
meas tran g0 find ivg at=0.99u
meas tran g1 find ivg at=1.99u
meas tran g2 find ivg at=2.99u
meas tran g3 find ivg at=3.99u
meas tran g4 find ivg at=4.99u
meas tran g5 find ivg at=5.99u
meas tran g6 find ivg at=6.99u
meas tran g7 find ivg at=7.99u
meas tran g8 find ivg at=8.99u
meas tran g9 find ivg at=9.99u

let states = vector(10)
let vgstates = vector(10)
let states[0] = s0
let states[1] = s1
let states[2] = s2
let states[3] = s3
let states[4] = s4
let states[5] = s5
let states[6] = s6
let states[7] = s7
let states[8] = s8
let states[9] = s9
let vgstates[0] = g0
let vgstates[1] = g1
let vgstates[2] = g2
let vgstates[3] = g3
let vgstates[4] = g4
let vgstates[5] = g5
let vgstates[6] = g6
let vgstates[7] = g7
let vgstates[8] = g8
let vgstates[9] = g9
let i_leak_na = vecmax(states) * 1e9
let i_leak_vg_pa = vecmax(vgstates) * 1e12
print i_leak_na
print i_leak_vg_pa
.endc

.end
