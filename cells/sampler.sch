v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vgp}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=vgn}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=xp}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=xn}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=ph1}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=ph1e}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=ph2}
T {side p} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cfp model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l11 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l12 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C1pa model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 0 {name=l13 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 150 30 0 0 {name=l14 sig_type=std_logic lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1pb model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l15 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l16 sig_type=std_logic lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C2pa model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l17 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 450 30 0 0 {name=l18 sig_type=std_logic lab=bottom_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2pb model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 sig_type=std_logic lab=bottom_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mresetp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l22 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=ph1e}
C {devices/lab_pin.sym} 820 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 0 0 0 {name=Mgroundp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 -30 0 0 {name=l25 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 970 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 0 0 0 {name=l27 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 970 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=Mcrossp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l29 sig_type=std_logic lab=bottom_p}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l30 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l31 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l32 sig_type=std_logic lab=vss}
T {side n} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cfn model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l33 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 0 330 0 0 {name=l34 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=C1na model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=l35 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 150 330 0 0 {name=l36 sig_type=std_logic lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1nb model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l37 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 300 330 0 0 {name=l38 sig_type=std_logic lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 300 0 0 {name=C2na model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 270 0 0 {name=l39 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 450 330 0 0 {name=l40 sig_type=std_logic lab=bottom_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C2nb model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l41 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 600 330 0 0 {name=l42 sig_type=std_logic lab=bottom_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=Mresetn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 330 0 0 {name=l44 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 780 300 0 0 {name=l45 sig_type=std_logic lab=ph1e}
C {devices/lab_pin.sym} 820 300 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 300 0 0 {name=Mgroundn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 970 270 0 0 {name=l47 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 970 330 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 300 0 0 {name=l49 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 970 300 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=Mcrossn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l51 sig_type=std_logic lab=bottom_n}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l52 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l53 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1120 300 2 0 {name=l54 sig_type=std_logic lab=vss}
T {unit 1.1 pF, W = L = 23.5 um, top plate (c0) on the virtual ground; 1.5 times the first unit for the passive kT/C share} 0 480 0 0 0.3 0.3 {}
T {array, 2 x 5 inside a ring of dummies:} 0 520 0 0 0.3 0.3 {}
T {row 1  C1p C2p Cfp C2n C1n} 0 550 0 0 0.3 0.3 {}
T {row 2  C1n C2n Cfn C2p C1p} 0 580 0 0 0.3 0.3 {}
T {all switches 1 / 0.15 um lvt, about 3 kohm at 0.2 V} 780 480 0 0 0.3 0.3 {}
T {Mreset opens on ph1e with vg at 0.15 V, so its 0.5 fC is the same on both sides} 780 520 0 0 0.3 0.3 {}
T {Mground and Mcross work on the C2 bottom plate, which is driven again before the output counts} 780 560 0 0 0.3 0.3 {}
