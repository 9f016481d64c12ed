* Stage cells linearized for AC and noise: probes at the opamp outputs, DC paths for
* the capacitor-only nodes

* The stage's cells are wired as in the stage, with a probe between each opamp output
* and its network. The sampling and CMFB capacitors leave the virtual grounds and cmfb
* with no DC path in amplify, so each gets a resistor with a battery in series, scaled
* as 1/C so the DC feedback factor equals the capacitive one. The batteries take their
* values from a transient of the same circuit, with the resistors opened (rbig) during
* that transient. They are noiseless so they add nothing to the noise analysis.

.param vicm = 0.6
.param rbig = 1e18

vsupply vdd 0 {vdd}
vpre pre_src 0 pwl(0 0 0.1u {vdd} 10u {vdd} 10.01u 0)
vclk clk_pulse 0 pulse(0 {vdd} 2.5u 2n 2n {2.5u - 2n} 5u)
vclkdc clk_src clk_pulse 0
vvcm vcm_src 0 {vicm}
vsigp sigp 0 {vicm}
vsign sign 0 {vicm}

xrsp sigp inp 0 sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrsn sign inn 0 sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrvcm vcm_src vcm 0 sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrclk clk_src clk 0 sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrpre pre_src precharge 0 sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1

xbias vdd 0 pbias nbias bias
xclockgen vdd 0 clk 0 0 ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b clockgen
xdivider vdd 0 inp inn xp xn ph2 0 divider
xcore vdd 0 vgp vgn oap oan outp outn xp xn tail cmfb pbias vg_ref vcm
+ precharge ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b core
xvgref 0 vcm vg_ref vgref
xmux vdd 0 outp outn vgp vgn atest 0 0 0 ph1e mux

* Wire loads as in the stage
cw_vgp vgp 0 3f
cw_vgn vgn 0 3f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_xp xp 0 10f
cw_xn xn 0 10f

* Loads
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xpad atest 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* Probes: voltage in series from the opamp output (a) to its network (b), current into b
vprobep outp oap dc 0 ac 0
vproben outn oan dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* DC paths with batteries: across Cf, C1 and C2 of each side, and cmfb to tail.
* Their DC feedback factor is 1/(1 + 2 + 2) = 0.2, which the loop-gain script is told.
rfp vgp bfp {rbig} noisy=0
vfp bfp outp 0
r1p vgp b1p {rbig/2} noisy=0
v1p b1p xp 0
r2p vgp b2p {rbig/2} noisy=0
v2p b2p xn 0
rfn vgn bfn {rbig} noisy=0
vfn bfn outn 0
r1n vgn b1n {rbig/2} noisy=0
v1n b1n xn 0
r2n vgn b2n {rbig/2} noisy=0
v2n b2n xp 0
rcm cmfb bcm {rbig} noisy=0
vbcm bcm tail 0

