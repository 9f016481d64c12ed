v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -620 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -580 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 -540 0 0 {name=p5 lab=xp}
C {devices/opin.sym} -300 -500 0 0 {name=p6 lab=xn}
C {devices/ipin.sym} -300 -460 0 0 {name=p7 lab=ph2}
C {devices/ipin.sym} -300 -420 0 0 {name=p8 lab=short_inputs}
T {Units in row order, R1 to R35:} 0 -750 0 0 0.3 0.3 {}
T {D a B D B A b A B b A B a B A b A D B a B A b A B a A B a B A D A b D} 0 -720 0 0 0.3 0.3 {}
T {A and a are the 10 and 5 units of the inp side} 0 -690 0 0 0.3 0.3 {}
T {B and b are those of the inn side, D are dummies} 0 -660 0 0 0.3 0.3 {}
T {every group but A and B is centred on R18; each of those is 1.4 units off, in opposite directions} 0 -630 0 0 0.3 0.3 {}
T {10 kohm units, 0.69 x 20.2 um, r = 5/15 for vg = vcm / 3} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -400 0 0 {name=R1
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 -240 0 0 {name=R2
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 -270 0 0 {name=l12 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 80 -210 0 0 {name=l13 sig_type=std_logic lab=pl1}
C {devices/lab_pin.sym} 60 -240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 -400 0 0 {name=R3
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -430 0 0 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 160 -370 0 0 {name=l16 sig_type=std_logic lab=nu1}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 -240 0 0 {name=R4
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -210 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 -400 0 0 {name=R5
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l21 sig_type=std_logic lab=nu1}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l22 sig_type=std_logic lab=nu2}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -240 0 0 {name=R6
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l24 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l25 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -400 0 0 {name=R7
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l27 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l28 sig_type=std_logic lab=nl1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 -240 0 0 {name=R8
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l30 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 560 -210 0 0 {name=l31 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 -400 0 0 {name=R9
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -430 0 0 {name=l33 sig_type=std_logic lab=nu2}
C {devices/lab_pin.sym} 640 -370 0 0 {name=l34 sig_type=std_logic lab=nu3}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 -240 0 0 {name=R10
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l36 sig_type=std_logic lab=nl1}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l37 sig_type=std_logic lab=nl2}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -400 0 0 {name=R11
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l39 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l40 sig_type=std_logic lab=pu4}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 -240 0 0 {name=R12
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l42 sig_type=std_logic lab=nu3}
C {devices/lab_pin.sym} 880 -210 0 0 {name=l43 sig_type=std_logic lab=nu4}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 -400 0 0 {name=R13
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -430 0 0 {name=l45 sig_type=std_logic lab=pl1}
C {devices/lab_pin.sym} 960 -370 0 0 {name=l46 sig_type=std_logic lab=pl2}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 -240 0 0 {name=R14
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -270 0 0 {name=l48 sig_type=std_logic lab=nu4}
C {devices/lab_pin.sym} 1040 -210 0 0 {name=l49 sig_type=std_logic lab=nu5}
C {devices/lab_pin.sym} 1020 -240 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 -400 0 0 {name=R15
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l51 sig_type=std_logic lab=pu4}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l52 sig_type=std_logic lab=pu5}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -240 0 0 {name=R16
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l54 sig_type=std_logic lab=nl2}
C {devices/lab_pin.sym} 1200 -210 0 0 {name=l55 sig_type=std_logic lab=nl3}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1280 -400 0 0 {name=R17
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -430 0 0 {name=l57 sig_type=std_logic lab=pu5}
C {devices/lab_pin.sym} 1280 -370 0 0 {name=l58 sig_type=std_logic lab=pu6}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1360 -240 0 0 {name=R18
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -210 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -240 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 -400 0 0 {name=R19
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -430 0 0 {name=l63 sig_type=std_logic lab=nu5}
C {devices/lab_pin.sym} 1440 -370 0 0 {name=l64 sig_type=std_logic lab=nu6}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 -240 0 0 {name=R20
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l66 sig_type=std_logic lab=pl2}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l67 sig_type=std_logic lab=pl3}
C {devices/lab_pin.sym} 1500 -240 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -400 0 0 {name=R21
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l69 sig_type=std_logic lab=nu6}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l70 sig_type=std_logic lab=nu7}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1680 -240 0 0 {name=R22
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -270 0 0 {name=l72 sig_type=std_logic lab=pu6}
C {devices/lab_pin.sym} 1680 -210 0 0 {name=l73 sig_type=std_logic lab=pu7}
C {devices/lab_pin.sym} 1660 -240 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 -400 0 0 {name=R23
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1760 -430 0 0 {name=l75 sig_type=std_logic lab=nl3}
C {devices/lab_pin.sym} 1760 -370 0 0 {name=l76 sig_type=std_logic lab=nl4}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1840 -240 0 0 {name=R24
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 -270 0 0 {name=l78 sig_type=std_logic lab=pu7}
C {devices/lab_pin.sym} 1840 -210 0 0 {name=l79 sig_type=std_logic lab=pu8}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1920 -400 0 0 {name=R25
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l81 sig_type=std_logic lab=nu7}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l82 sig_type=std_logic lab=nu8}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 -240 0 0 {name=R26
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l84 sig_type=std_logic lab=pl3}
C {devices/lab_pin.sym} 2000 -210 0 0 {name=l85 sig_type=std_logic lab=pl4}
C {devices/lab_pin.sym} 1980 -240 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2080 -400 0 0 {name=R27
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 -430 0 0 {name=l87 sig_type=std_logic lab=pu8}
C {devices/lab_pin.sym} 2080 -370 0 0 {name=l88 sig_type=std_logic lab=pu9}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2160 -240 0 0 {name=R28
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 -270 0 0 {name=l90 sig_type=std_logic lab=nu8}
C {devices/lab_pin.sym} 2160 -210 0 0 {name=l91 sig_type=std_logic lab=nu9}
C {devices/lab_pin.sym} 2140 -240 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2240 -400 0 0 {name=R29
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -430 0 0 {name=l93 sig_type=std_logic lab=pl4}
C {devices/lab_pin.sym} 2240 -370 0 0 {name=l94 sig_type=std_logic lab=pfoot}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2320 -240 0 0 {name=R30
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l96 sig_type=std_logic lab=nu9}
C {devices/lab_pin.sym} 2320 -210 0 0 {name=l97 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2300 -240 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 -400 0 0 {name=R31
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l99 sig_type=std_logic lab=pu9}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l100 sig_type=std_logic lab=pu10}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2480 -240 0 0 {name=R32
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2480 -270 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -210 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 -240 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2560 -400 0 0 {name=R33
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2560 -430 0 0 {name=l105 sig_type=std_logic lab=pu10}
C {devices/lab_pin.sym} 2560 -370 0 0 {name=l106 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 2540 -400 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 -240 0 0 {name=R34
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 -270 0 0 {name=l108 sig_type=std_logic lab=nl4}
C {devices/lab_pin.sym} 2640 -210 0 0 {name=l109 sig_type=std_logic lab=nfoot}
C {devices/lab_pin.sym} 2620 -240 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2720 -400 0 0 {name=R35
L=20.2
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2720 -430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 -400 0 0 {name=l113 sig_type=std_logic lab=vss}
T {S1, under 200 ohm at ss_cold and 1.1 V} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l114 sig_type=std_logic lab=pfoot}
C {devices/lab_pin.sym} -20 0 0 0 {name=l115 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l118 sig_type=std_logic lab=nfoot}
C {devices/lab_pin.sym} 280 0 0 0 {name=l119 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l121 sig_type=std_logic lab=vss}
T {input short} 700 -100 0 0 0.3 0.3 {}
T {wide because both devices are near threshold at 0.6 V and 1.1 V ss} 700 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 50 0 0 {name=M3
W=30
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 1 {name=l122 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 680 50 0 0 {name=l123 sig_type=std_logic lab=short_inputs}
C {devices/lab_pin.sym} 720 80 0 1 {name=l124 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 720 50 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 50 0 0 {name=M4
W=30
L=0.35
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l126 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 980 50 0 0 {name=l127 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l128 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 1300 50 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1260 50 0 0 {name=l130 sig_type=std_logic lab=short_inputs}
C {devices/lab_pin.sym} 1340 50 0 1 {name=l131 sig_type=std_logic lab=short_b}
