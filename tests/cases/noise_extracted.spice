* Extracted core with one device of each noise group: flat devices, nets named as in the schematic
.subckt core vdd vss vgp vgn oap oan outp outn xp xn tail cmfb pbias nbias ph1 ph1e precharge
X0 vdd pbias tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3
X1 xopamp_firstn vgp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
X2 tail vgn xopamp_firstp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1
X3 xopamp_sourcep xopamp_loadgate xopamp_firstp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X4 vss xopamp_sourcep vss sky130_fd_pr__res_high_po_0p69 l=5
X5 xopamp_firstn xopamp_loadgate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X6 xopamp_loadgate net_52_10 vss sky130_fd_pr__res_high_po_0p35 l=100
X7 net_52_10 xopamp_firstp vss sky130_fd_pr__res_high_po_0p35 l=100
C0 net_52_10 vss 0.2f
C1 net_52_10 oap 0.1f
X8 xopamp_loadgate xopamp_firstn vss sky130_fd_pr__res_high_po_0p35 l=100
X9 xopamp_degp xopamp_firstp xopamp_cascp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X10 xopamp_degp vss vss sky130_fd_pr__res_high_po_0p69 l=5
X11 oap xopamp_ncasc xopamp_cascp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X12 vdd cmfb oap vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3
X13 vss xopamp_ncasc xopamp_ncasc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X14 xopamp_ncasc nbias vss sky130_fd_pr__res_high_po_0p69 l=20
X15 xopamp_firstp xopamp_millerp vss sky130_fd_pr__res_high_po_0p69 l=40
X16 xopamp_millerp oap sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X17 tail precharge xcmfb_hold_bottom vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
X18 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X19 outp ph1e vgp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X20 vgp outp sky130_fd_pr__cap_mim_m3_1 l=23.5 w=23.5 m=1
X21 vgp xp sky130_fd_pr__cap_mim_m3_1 l=23.5 w=23.5 m=2
X22 vgn outn sky130_fd_pr__cap_mim_m3_1 l=23.5 w=23.5 m=1
X23 vgn xn sky130_fd_pr__cap_mim_m3_1 l=23.5 w=23.5 m=2
X24 xopamp_switchp ph1 oap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends core

.subckt bias vdd vss pbias nbias
xm3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 l=3 w=1
.ends bias

xcore vdd 0 vgp vgn oap oan outp outn xp xn tail cmfb pbias nbias ph1 ph1e precharge core
xbias vdd 0 pbias nbias bias
xrsp sigp xp 0 sky130_fd_pr__res_high_po_0p69 l=1
vprobep outp oap 0
rfp vgp bfp 1e9 noisy=0
