* Noise groups of a small stage: pair, reset switch, plate switch, parasitic, mux
.subckt core vgp vgn outp outn xp xn vss tail
xcf vgp outp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=1
xc1 vgp xp sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=2
xc2 vgp bottom sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=2
cparasitic vgp first 2f
xcfn vgn outn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=1
xc1n vgn xn sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 m=2
xpair first vgp tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=5
xload first first vss vss sky130_fd_pr__nfet_01v8_lvt l=2 w=4
xreset outp ph1e vgp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
xground bottom ph1 vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
xnull outp comp vss sky130_fd_pr__res_high_po_0p69 l=10
.ends core
.subckt mux vgp atest vss
xswitch vgp on atest vss sky130_fd_pr__nfet_01v8 l=0.5 w=1
.ends mux
xcore vgp vgn outp outn xp xn 0 tail core
xmux vgp atest 0 mux
xrsp sigp xp 0 sky130_fd_pr__res_high_po_0p69 l=1
rfp vgp bfp 1e9 noisy=0
