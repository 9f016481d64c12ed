* Stage with one device of each noise group, as the schematic netlists flatten
.subckt opamp vdd vss vgp vgn outp outn tail cmfb pbias nbias ph1
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=3 w=4
xma firstn vgp tail vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=5
xmb firstp vgn tail vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=5
xmlp firstp loadgate sourcep vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4
xrlp sourcep vss vss sky130_fd_pr__res_high_po_0p69 l=5
xmln firstn loadgate vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4
xrcp loadgate firstp vss sky130_fd_pr__res_high_po_0p35 l=100
xrcn loadgate firstn vss sky130_fd_pr__res_high_po_0p35 l=100
xmnp cascp firstp degp vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4
rdegp degp vss 2k
xmcp outp ncasc cascp vss sky130_fd_pr__nfet_01v8_lvt l=1 w=5
xmsp outp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt l=3 w=4
xmcasc ncasc ncasc vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=1
xrcasc nbias ncasc vss sky130_fd_pr__res_high_po_0p69 l=20
xccasc ncasc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrzp millerp firstp vss sky130_fd_pr__res_high_po_0p69 l=40
xccp millerp outp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmwp switchp ph1 outp vss sky130_fd_pr__nfet_01v8 l=0.15 w=2
.ends opamp

.subckt sampler vss vgp vgn outp outn xp xn ph1e
xcfp vgp outp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=1
xc1p vgp xp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=2
xcfn vgn outn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=1
xc1n vgn xn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=2
xmresetp outp ph1e vgp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
.ends sampler

.subckt cmfb vdd vss tail precharge
xmlinkp tail precharge hold vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8
.ends cmfb

.subckt core vdd vss vgp vgn oap oan outp outn xp xn tail cmfb pbias nbias ph1 ph1e precharge
xopamp vdd vss vgp vgn oap oan tail cmfb pbias nbias ph1 opamp
xsampler vss vgp vgn outp outn xp xn ph1e sampler
xcmfb vdd vss tail precharge cmfb
.ends core

.subckt bias vdd vss pbias nbias
xm3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=3 w=1
.ends bias

xcore vdd 0 vgp vgn oap oan outp outn xp xn tail cmfb pbias nbias ph1 ph1e precharge core
xbias vdd 0 pbias nbias bias
xrsp sigp xp 0 sky130_fd_pr__res_high_po_0p69 l=1
vprobep outp oap 0
rfp vgp bfp 1e9 noisy=0
