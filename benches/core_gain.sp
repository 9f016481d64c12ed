* core_gain: open-loop gain of the opamp inside the core, in the amplify state

* The core alone, held in amplify (ph2 high, reset switches open) with DC phase levels. Each
* virtual ground is fed from its AC source through 1 F and held at DC by 1e12 ohm from its own
* opamp output with a 0.4 V battery, so the outputs sit at the 0.6 V amplify level. The
* common mode is held at DC by an ideal loop onto cmfb through a huge inductor, open in AC.
* These are testbench fixtures only.

.param vdd_level = {vdd}

* supplies and bias
vsupply vdd 0 {vdd}
ibias pbias 0 1u
xunit pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vvgref vg_ref 0 0.2
vvcm vcm 0 0.6
vprecharge precharge 0 0

* amplify phase levels
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph1e ph1e 0 0
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vq1 q1 0 0
vq1b q1b 0 {vdd}
vq2 q2 0 {vdd}
vq2b q2b 0 0

* sampling nodes at r times the input common mode
vxp xp 0 0.1875
vxn xn 0 0.1875

xcore vdd 0 vgp vgn outp outn outp outn xp xn tail cmfb pbias vg_ref vcm precharge
+ ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b core

* 2 pF load a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* input and DC feedback
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
cinp inp vgp 1
cinn inn vgn 1
rfbp vgp shiftp 1e12 noisy=0
vshiftp outp shiftp 0.4
rfbn vgn shiftn 1e12 noisy=0
vshiftn outn shiftn 0.4

* common-mode loop onto cmfb
bcm cmdrive 0 v = v(pbias) + 10*((v(outp) + v(outn))/2 - 0.6)
lcm cmdrive cmfb 1e6

.control
op
let vocm = (v(outp) + v(outn))/2
print vocm v(vgp) v(tail) v(cmfb)
ac dec 10 1 1k
let open_loop_db = db((v(outp) - v(outn))/(v(vgp) - v(vgn)))
meas ac dc_gain_db find open_loop_db at=10
.endc

.end
