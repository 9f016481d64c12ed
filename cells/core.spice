* Core: opamp, sampling network and common-mode feedback, drawn as one cell

* Each output is two nets: oap and oan on the opamp side (second-stage drains, Miller
* capacitors), outp and outn on the network side (Cf, reset switch, C3). The stage joins
* them; the stability testbench joins them through its loop-gain probe.

.subckt core vdd vss vgp vgn oap oan outp outn xp xn tail cmfb pbias vg_ref vcm
+ precharge ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b
xopamp vdd vss vgp vgn oap oan tail cmfb pbias ph1 ph1b opamp
xsampler vss vgp vgn outp outn xp xn ph1 ph1e ph2 sampler
xcmfb vdd vss tail cmfb outp outn pbias vg_ref precharge ph1 ph1b ph2 ph2b q1 q1b q2 q2b
+ vcm cmfb
.ends core
