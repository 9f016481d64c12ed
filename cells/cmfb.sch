v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 30 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 60 0 0 {name=p3 lab=tail}
C {devices/iopin.sym} -500 90 0 0 {name=p4 lab=cmfb}
C {devices/ipin.sym} -500 120 0 0 {name=p5 lab=outp}
C {devices/ipin.sym} -500 150 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -500 180 0 0 {name=p7 lab=pbias}
C {devices/ipin.sym} -500 210 0 0 {name=p8 lab=vg_ref}
C {devices/ipin.sym} -500 240 0 0 {name=p9 lab=precharge}
C {devices/ipin.sym} -500 270 0 0 {name=p10 lab=ph1}
C {devices/ipin.sym} -500 300 0 0 {name=p11 lab=ph1b}
C {devices/ipin.sym} -500 330 0 0 {name=p12 lab=ph2}
C {devices/ipin.sym} -500 360 0 0 {name=p13 lab=ph2b}
C {devices/ipin.sym} -500 390 0 0 {name=p14 lab=q1}
C {devices/ipin.sym} -500 420 0 0 {name=p15 lab=q1b}
C {devices/ipin.sym} -500 450 0 0 {name=p16 lab=q2}
C {devices/ipin.sym} -500 480 0 0 {name=p17 lab=q2b}
C {devices/ipin.sym} -500 510 0 0 {name=p18 lab=vcm}
T {replica, two input devices a side, n-wells on vdd} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=Mreftail W=4 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l54 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l56 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -60 2 0 {name=l57 sig_type=std_logic lab=vdd}
T {two bias units, 0.5 unit a device like the pair} 150 -80 0 0 0.3 0.3 {}
T {the same unit as the opamp tail, so the densities track at every corner} 150 -55 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 60 0 0 {name=Mrefp W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l58 sig_type=std_logic lab=ref_drain_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l59 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} -20 60 0 0 {name=l60 sig_type=std_logic lab=vg_ref}
C {devices/lab_pin.sym} 20 60 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 60 0 0 {name=Mrefn W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l62 sig_type=std_logic lab=ref_drain_n}
C {devices/lab_pin.sym} 220 30 0 0 {name=l63 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 180 60 0 0 {name=l64 sig_type=std_logic lab=vg_ref}
C {devices/lab_pin.sym} 220 60 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=Mrefloadp W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l66 sig_type=std_logic lab=ref_drain_p}
C {devices/lab_pin.sym} 20 210 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 180 0 0 {name=l68 sig_type=std_logic lab=ref_drain_p}
C {devices/lab_pin.sym} 20 180 2 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 180 0 0 {name=Mrefloadn W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l70 sig_type=std_logic lab=ref_drain_n}
C {devices/lab_pin.sym} 220 210 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 180 0 0 {name=l72 sig_type=std_logic lab=ref_drain_n}
C {devices/lab_pin.sym} 220 180 2 0 {name=l73 sig_type=std_logic lab=vss}
T {diode loads near the first-stage load density (W = 10 / 2 at 0.5 uA)} 0 240 0 0 0.3 0.3 {}
T {so the replica VSD matches the pair} 0 270 0 0 0.3 0.3 {}
T {hold and refresh, Cr = Ch = 1 pF} 450 -160 0 0 0.3 0.3 {}
T {transmission gates 2 / 0.15 and 4 / 0.35 um, 0.13 Mohm worst at ss_cold 1.1 V} 450 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=Chold model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l74 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 450 30 0 0 {name=l75 sig_type=std_logic lab=hold_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 0 0 0 {name=Crefresh model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l76 sig_type=std_logic lab=refresh_top}
C {devices/lab_pin.sym} 850 30 0 0 {name=l77 sig_type=std_logic lab=refresh_bottom}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=Mcharge_topn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l78 sig_type=std_logic lab=refresh_top}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l79 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l80 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=Mcharge_topp W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l83 sig_type=std_logic lab=refresh_top}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l84 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 720 -100 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=Mcharge_bottomn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l86 sig_type=std_logic lab=refresh_bottom}
C {devices/lab_pin.sym} 620 130 0 0 {name=l87 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 580 100 0 0 {name=l88 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 620 100 2 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=Mcharge_bottomp W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l90 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 720 70 0 0 {name=l91 sig_type=std_logic lab=refresh_bottom}
C {devices/lab_pin.sym} 680 100 0 0 {name=l92 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 720 100 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=Mshare_topn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l94 sig_type=std_logic lab=refresh_top}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l95 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l96 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1020 -100 2 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 0 {name=Mshare_topp W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l98 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l99 sig_type=std_logic lab=refresh_top}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l100 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 1120 -100 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=Mshare_bottomn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l102 sig_type=std_logic lab=refresh_bottom}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l103 sig_type=std_logic lab=hold_bottom}
C {devices/lab_pin.sym} 980 100 0 0 {name=l104 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=Mshare_bottomp W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l106 sig_type=std_logic lab=hold_bottom}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l107 sig_type=std_logic lab=refresh_bottom}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l108 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 1120 100 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=Mlinkn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l110 sig_type=std_logic lab=hold_bottom}
C {devices/lab_pin.sym} 620 280 0 0 {name=l111 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 250 0 0 {name=l112 sig_type=std_logic lab=precharge_b}
C {devices/lab_pin.sym} 620 250 2 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 250 0 0 {name=Mlinkp W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 280 0 0 {name=l114 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 220 0 0 {name=l115 sig_type=std_logic lab=hold_bottom}
C {devices/lab_pin.sym} 680 250 0 0 {name=l116 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 720 250 2 0 {name=l117 sig_type=std_logic lab=vdd}
T {Mlink wide, under 10 kohm at the tail level, so the CM loop pole stays high} 600 320 0 0 0.3 0.3 {}
T {output CM correction} 450 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 450 0 0 {name=C3p model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 420 0 0 {name=l118 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 450 480 0 0 {name=l119 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 650 0 0 {name=C3p3 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 620 0 0 {name=l905 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 450 680 0 0 {name=l906 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 550 0 0 {name=C3p2 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 520 0 0 {name=l901 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 450 580 0 0 {name=l902 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 450 0 0 {name=C3n model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 420 0 0 {name=l120 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 550 480 0 0 {name=l121 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 650 0 0 {name=C3n3 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 620 0 0 {name=l907 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 550 680 0 0 {name=l908 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 550 0 0 {name=C3n2 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 520 0 0 {name=l903 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 550 580 0 0 {name=l904 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 450 0 0 {name=C4u1 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 420 0 0 {name=l122 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 650 480 0 0 {name=l123 sig_type=std_logic lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 450 0 0 {name=C4u2 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 420 0 0 {name=l124 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 750 480 0 0 {name=l125 sig_type=std_logic lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 450 0 0 {name=C4u3 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 420 0 0 {name=l126 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 850 480 0 0 {name=l127 sig_type=std_logic lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 450 0 0 {name=C4u4 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 420 0 0 {name=l128 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 950 480 0 0 {name=l129 sig_type=std_logic lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 450 0 0 {name=C4u5 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 420 0 0 {name=l310 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1050 480 0 0 {name=l311 sig_type=std_logic lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 550 0 0 {name=C4u8 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 520 0 0 {name=l913 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1350 580 0 0 {name=l914 sig_type=std_logic lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 550 0 0 {name=C4u7 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 520 0 0 {name=l911 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1250 580 0 0 {name=l912 sig_type=std_logic lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 550 0 0 {name=C4u6 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 520 0 0 {name=l909 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1150 580 0 0 {name=l910 sig_type=std_logic lab=plate}
T {C3 = 6 units a side, C4 = 8 units of 4 um and a 2.95 um trim unit, plate switched between vcm and vss. C4 vcm = 2 C3 (0.6 V - vg) passes no shift at 8 units; the trim unit supplies the second stage's shift between the phases. One 4 um unit moves the output common mode by about 40 mV} 450 510 0 0 0.3 0.3 {}
T {set again whenever the second stage changes} 450 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 450 0 0 {name=Mplate_ref W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l132 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l133 sig_type=std_logic lab=plate_ref_series}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l134 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1420 450 2 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 570 0 0 {name=Mplate_ref_enable W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l136 sig_type=std_logic lab=plate_ref_series}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l137 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l138 sig_type=std_logic lab=precharge_b}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 450 0 0 {name=Mplate_ground W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1570 420 0 0 {name=l140 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1570 480 0 0 {name=l141 sig_type=std_logic lab=plate_ground_series}
C {devices/lab_pin.sym} 1530 450 0 0 {name=l142 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1570 450 2 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 570 0 0 {name=Mplate_ground_enable W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1570 540 0 0 {name=l144 sig_type=std_logic lab=plate_ground_series}
C {devices/lab_pin.sym} 1570 600 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1530 570 0 0 {name=l146 sig_type=std_logic lab=precharge_b}
C {devices/lab_pin.sym} 1570 570 2 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 450 0 0 {name=Mplate_preset W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 420 0 0 {name=l148 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l149 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l150 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 1720 450 2 0 {name=l151 sig_type=std_logic lab=vss}
T {power-up precharge} 450 660 0 0 0.3 0.3 {}
T {Chold is set to pbias - tail_ref off line, through Mlink, so the opamp tail cannot pull tail_ref} 450 690 0 0 0.3 0.3 {}
T {outputs clamped to vss and plate at vcm, its reset level: cmfb starts 2 C3 x 0.2 V (about 30 mV) from its reset charge at release, which the refresh removes over several periods} 450 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 750 0 0 {name=Mprecharge_invp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 780 0 0 {name=l152 sig_type=std_logic lab=precharge_b}
C {devices/lab_pin.sym} 470 720 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 750 0 0 {name=l154 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 470 750 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 850 0 0 {name=Mprecharge_invn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 820 0 0 {name=l156 sig_type=std_logic lab=precharge_b}
C {devices/lab_pin.sym} 470 880 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 850 0 0 {name=l158 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 470 850 2 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 800 0 0 {name=Mprecharge_cmfbn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 670 770 0 0 {name=l160 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 670 830 0 0 {name=l161 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 630 800 0 0 {name=l162 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 670 800 2 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 800 0 0 {name=Mprecharge_cmfbp W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 830 0 0 {name=l164 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 770 770 0 0 {name=l165 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 730 800 0 0 {name=l166 sig_type=std_logic lab=precharge_b}
C {devices/lab_pin.sym} 770 800 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=Mprecharge_holdn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l168 sig_type=std_logic lab=hold_bottom}
C {devices/lab_pin.sym} 920 830 0 0 {name=l169 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 880 800 0 0 {name=l170 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 920 800 2 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=Mprecharge_holdp W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l172 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l173 sig_type=std_logic lab=hold_bottom}
C {devices/lab_pin.sym} 980 800 0 0 {name=l174 sig_type=std_logic lab=precharge_b}
C {devices/lab_pin.sym} 1020 800 2 0 {name=l175 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1150 800 0 0 {name=Mclampp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 770 0 0 {name=l176 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1170 830 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1130 800 0 0 {name=l178 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 1170 800 2 0 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=Mclampn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l180 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l182 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 1320 800 2 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 650 0 0 {name=C4trim model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 620 0 0 {name=l9013 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1150 680 0 0 {name=l9014 sig_type=std_logic lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 450 0 0 {name=C3p4 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l9015 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l9016 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 550 0 0 {name=C3p5 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l9017 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1900 580 0 0 {name=l9018 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 650 0 0 {name=C3p6 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l9019 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1900 680 0 0 {name=l9020 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 450 0 0 {name=C3n4 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 420 0 0 {name=l9021 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2000 480 0 0 {name=l9022 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 550 0 0 {name=C3n5 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l9023 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2000 580 0 0 {name=l9024 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 650 0 0 {name=C3n6 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 620 0 0 {name=l9025 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2000 680 0 0 {name=l9026 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 450 0 0 {name=Mplate_refp W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 420 0 0 {name=l9027 sig_type=std_logic lab=plate_ref_series}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l9028 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l9029 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 2220 450 2 0 {name=l9030 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 570 0 0 {name=Mplate_ref_enablep W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 540 0 0 {name=l9031 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2180 570 0 0 {name=l9032 sig_type=std_logic lab=precharge}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l9033 sig_type=std_logic lab=plate_ref_series}
C {devices/lab_pin.sym} 2220 570 2 0 {name=l9034 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -60 0 0 {name=Mreftail2 W=4 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -90 0 0 {name=l9035 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=l9036 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l9037 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 2420 -60 2 0 {name=l9038 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 60 0 0 {name=Mrefp2 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l9039 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l9040 sig_type=std_logic lab=vg_ref}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l9041 sig_type=std_logic lab=ref_drain_p}
C {devices/lab_pin.sym} 2420 60 2 0 {name=l9042 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 60 0 0 {name=Mrefn2 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l9043 sig_type=std_logic lab=tail_ref}
C {devices/lab_pin.sym} 2580 60 0 0 {name=l9044 sig_type=std_logic lab=vg_ref}
C {devices/lab_pin.sym} 2620 90 0 0 {name=l9045 sig_type=std_logic lab=ref_drain_n}
C {devices/lab_pin.sym} 2620 60 2 0 {name=l9046 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 180 0 0 {name=Mrefloadp2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l9047 sig_type=std_logic lab=ref_drain_p}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l9048 sig_type=std_logic lab=ref_drain_p}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l9049 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 180 2 0 {name=l9050 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 180 0 0 {name=Mrefloadn2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l9051 sig_type=std_logic lab=ref_drain_n}
C {devices/lab_pin.sym} 2580 180 0 0 {name=l9052 sig_type=std_logic lab=ref_drain_n}
C {devices/lab_pin.sym} 2620 210 0 0 {name=l9053 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 180 2 0 {name=l9054 sig_type=std_logic lab=vss}
T {second replica half: two input devices a side halve the replica's share of the output common-mode spread} 2400 -160 0 0 0.3 0.3 {}
T {C3 doubled to six units a side, so the output common mode settles within amplify} 1900 340 0 0 0.3 0.3 {}
T {pfets make the plate switches transmission gates: an nfet alone barely passes vcm at ss_cold} 2200 340 0 0 0.3 0.3 {}
