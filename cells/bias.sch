v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -520 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} -300 -480 0 0 {name=p4 lab=nbias}
T {beta multiplier, half a unit (0.43 uA) a branch} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1
W=6
L=9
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M2
W=6
L=9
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W = 6 L = 9: half the unit current of a W = 4 L = 3 copy, at 4.5 times its area} 420 -340 0 0 0.3 0.3 {}
T {lvt because pfet_01v8 needs 1.15 V of VSG; the area sets the spread of every current in the stage} 420 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3
W=2
L=6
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
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W = 2 L = 6, four times the earlier unit's area} -220 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4
W=8
L=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l19 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {K = 4, four times the earlier area} 420 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 60 0 0 {name=R1
L=365
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l21 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 320 90 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 60 0 0 {name=l23 sig_type=std_logic lab=vss}
T {about 170 kohm, sets a 0.86 uA unit at tt, so the stage draws under 20 uA} 360 60 0 0 0.3 0.3 {}
T {start-up} 700 -460 0 0 0.3 0.3 {}
T {no static current once nbias is up} 700 -430 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l25 sig_type=std_logic lab=kick}
T {kick follows the supply ramp} 760 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M5
W=1
L=1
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
C {devices/lab_pin.sym} 720 -130 0 1 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l27 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l29 sig_type=std_logic lab=vss}
T {pulls pbias down while kick is high} 760 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M6
W=1
L=1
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
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l30 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
T {clears kick once the loop runs} 1060 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 0 0 {name=C2 model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l91 sig_type=std_logic lab=pbias}
T {pbias bypass to vdd, 2 pF} 1360 -310 0 0 0.3 0.3 {}
T {the current-source gates kick pbias at every phase change} 1360 -280 0 0 0.3 0.3 {}
