v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -820 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -780 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -740 0 0 {name=p5 lab=vgp}
C {devices/iopin.sym} -400 -700 0 0 {name=p6 lab=vgn}
C {devices/iopin.sym} -400 -660 0 0 {name=p7 lab=atest}
C {devices/ipin.sym} -400 -620 0 0 {name=p8 lab=mux_en}
C {devices/ipin.sym} -400 -580 0 0 {name=p9 lab=mux_sel0}
C {devices/ipin.sym} -400 -540 0 0 {name=p10 lab=mux_sel1}
C {devices/ipin.sym} -400 -500 0 0 {name=p11 lab=ph1e}
T {decoder} -100 -900 0 0 0.3 0.3 {}
T {code mux_sel1 mux_sel0: 00 outp, 01 outn, 10 vgp, 11 vgn} -100 -870 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -100 -780 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -140 -780 0 0 {name=l12 sig_type=std_logic lab=mux_sel0}
C {devices/lab_pin.sym} -60 -780 0 1 {name=l13 sig_type=std_logic lab=sel0_b}
C {sky130_stdcells/inv_1.sym} -100 -700 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -140 -700 0 0 {name=l14 sig_type=std_logic lab=mux_sel1}
C {devices/lab_pin.sym} -60 -700 0 1 {name=l15 sig_type=std_logic lab=sel1_b}
C {sky130_stdcells/and3_1.sym} 100 -780 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -820 0 0 {name=l16 sig_type=std_logic lab=mux_en}
C {devices/lab_pin.sym} 40 -780 0 0 {name=l17 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 40 -740 0 0 {name=l18 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 160 -780 0 1 {name=l19 sig_type=std_logic lab=on_outp}
C {sky130_stdcells/and3_1.sym} 100 -640 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -680 0 0 {name=l20 sig_type=std_logic lab=mux_en}
C {devices/lab_pin.sym} 40 -640 0 0 {name=l21 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l22 sig_type=std_logic lab=mux_sel0}
C {devices/lab_pin.sym} 160 -640 0 1 {name=l23 sig_type=std_logic lab=on_outn}
T {virtual grounds only in reset} 300 -900 0 0 0.3 0.3 {}
C {sky130_stdcells/and4_1.sym} 300 -780 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -840 0 0 {name=l24 sig_type=std_logic lab=mux_en}
C {devices/lab_pin.sym} 240 -800 0 0 {name=l25 sig_type=std_logic lab=mux_sel1}
C {devices/lab_pin.sym} 240 -760 0 0 {name=l26 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 240 -720 0 0 {name=l27 sig_type=std_logic lab=ph1e}
C {devices/lab_pin.sym} 360 -780 0 1 {name=l28 sig_type=std_logic lab=on_vgp}
C {sky130_stdcells/and4_1.sym} 300 -620 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -680 0 0 {name=l29 sig_type=std_logic lab=mux_en}
C {devices/lab_pin.sym} 240 -640 0 0 {name=l30 sig_type=std_logic lab=mux_sel1}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l31 sig_type=std_logic lab=mux_sel0}
C {devices/lab_pin.sym} 240 -560 0 0 {name=l32 sig_type=std_logic lab=ph1e}
C {devices/lab_pin.sym} 360 -620 0 1 {name=l33 sig_type=std_logic lab=on_vgn}
C {sky130_stdcells/inv_1.sym} 500 -780 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -780 0 0 {name=l34 sig_type=std_logic lab=on_outp}
C {devices/lab_pin.sym} 540 -780 0 1 {name=l35 sig_type=std_logic lab=off_outp}
C {sky130_stdcells/inv_1.sym} 660 -780 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 620 -780 0 0 {name=l36 sig_type=std_logic lab=on_outn}
C {devices/lab_pin.sym} 700 -780 0 1 {name=l37 sig_type=std_logic lab=off_outn}
C {sky130_stdcells/inv_1.sym} 820 -780 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 780 -780 0 0 {name=l38 sig_type=std_logic lab=on_vgp}
C {devices/lab_pin.sym} 860 -780 0 1 {name=l39 sig_type=std_logic lab=off_vgp}
C {sky130_stdcells/inv_1.sym} 980 -780 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 -780 0 0 {name=l40 sig_type=std_logic lab=on_vgn}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l41 sig_type=std_logic lab=off_vgn}
T {outp channel} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l43 sig_type=std_logic lab=on_outp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l44 sig_type=std_logic lab=mid_outp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M2
W=3.6
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l46 sig_type=std_logic lab=mid_outp}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l47 sig_type=std_logic lab=off_outp}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l48 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l50 sig_type=std_logic lab=mid_outp}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l51 sig_type=std_logic lab=off_outp}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M4
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l54 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l55 sig_type=std_logic lab=on_outp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l56 sig_type=std_logic lab=mid_outp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M5
W=3.6
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l58 sig_type=std_logic lab=mid_outp}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l59 sig_type=std_logic lab=off_outp}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l60 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {outn channel} 800 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=M6
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l62 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l63 sig_type=std_logic lab=on_outn}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l64 sig_type=std_logic lab=mid_outn}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=M7
W=3.6
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l66 sig_type=std_logic lab=mid_outn}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l67 sig_type=std_logic lab=off_outn}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l68 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M8
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l70 sig_type=std_logic lab=mid_outn}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l71 sig_type=std_logic lab=off_outn}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=M9
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l74 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l75 sig_type=std_logic lab=on_outn}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l76 sig_type=std_logic lab=mid_outn}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=M10
W=3.6
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l78 sig_type=std_logic lab=mid_outn}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l79 sig_type=std_logic lab=off_outn}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l80 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {PMOS 3.6 / 12: outp read at 0.84 V settles to 1 mV in 24 us at ss_cold; long L keeps the leakage down} 0 -420 0 0 0.3 0.3 {}
T {NMOS L = 0.5 for leakage, W = 8 for the 0.6 V on-resistance} 0 -390 0 0 0.3 0.3 {}
T {vgp channel} 1600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M11
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l82 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l83 sig_type=std_logic lab=on_vgp}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l84 sig_type=std_logic lab=mid_vgp}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M12
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l86 sig_type=std_logic lab=mid_vgp}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l87 sig_type=std_logic lab=off_vgp}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M13
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l90 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l91 sig_type=std_logic lab=on_vgp}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l92 sig_type=std_logic lab=mid_vgp}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l93 sig_type=std_logic lab=vss}
T {vgn channel} 2200 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=M14
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l94 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l95 sig_type=std_logic lab=on_vgn}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l96 sig_type=std_logic lab=mid_vgn}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M15
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l98 sig_type=std_logic lab=mid_vgn}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l99 sig_type=std_logic lab=off_vgn}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=M16
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l102 sig_type=std_logic lab=atest}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l103 sig_type=std_logic lab=on_vgn}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l104 sig_type=std_logic lab=mid_vgn}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l105 sig_type=std_logic lab=vss}
T {regular NMOS only, since the virtual grounds sit near 0.15 V} 1600 -420 0 0 0.3 0.3 {}
T {and may take no more than 20 pA} 1600 -390 0 0 0.3 0.3 {}
