* Sampler defined twice, as when a parent cell carries its children's netlists
.subckt sampler vss vg x out bottom
xcf vg out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 mf=1 m=1
xc1 vg x sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 mf=1 m=2
c2 vg bottom 2.5p
.ends sampler
.subckt sampler vss vg x out bottom
xcf vg out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 mf=1 m=1
xc1 vg x sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 mf=1 m=2
c2 vg bottom 2.5p
.ends sampler
xp 0 vgp xp outp bottom_p sampler
xn 0 vgn xn outn bottom_n sampler
cw_vgp vgp 0 6f
cw_vgn vgn 0 6f
ccouple vgp
+ vgn 0.5f
