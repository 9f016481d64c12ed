v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -620 0 0 {name=p3 lab=vgp}
C {devices/ipin.sym} -600 -580 0 0 {name=p4 lab=vgn}
C {devices/opin.sym} -600 -540 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -600 -500 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -600 -460 0 0 {name=p7 lab=tail}
C {devices/ipin.sym} -600 -420 0 0 {name=p8 lab=cmfb}
C {devices/ipin.sym} -600 -380 0 0 {name=p9 lab=pbias}
C {devices/ipin.sym} -600 -340 0 0 {name=p10 lab=ph1}
C {devices/ipin.sym} -600 -300 0 0 {name=p11 lab=ph1b}
T {ph1b unused, kept for the port order} -640 -220 0 0 0.3 0.3 {}
T {tail, eight bias units (8 uA) for the noise budget} 0 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -760 0 0 {name=MT1
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -760 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 -790 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -760 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -760 0 0 {name=MT2
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -730 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 140 -760 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 180 -790 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -760 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -760 0 0 {name=MT3
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -730 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 -760 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 340 -790 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -760 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -760 0 0 {name=MT4
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -730 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 460 -760 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 500 -790 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -760 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -760 0 0 {name=MT5
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -730 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 -760 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 660 -790 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -760 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -760 0 0 {name=MT8
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -730 0 0 {name=l909 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 -760 0 0 {name=l910 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1140 -790 0 0 {name=l911 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -760 0 0 {name=l912 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -760 0 0 {name=MT7
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -730 0 0 {name=l905 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 -760 0 0 {name=l906 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 -790 0 0 {name=l907 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l908 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -760 0 0 {name=MT6
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l901 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l902 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -790 0 0 {name=l903 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -760 0 0 {name=l904 sig_type=std_logic lab=vdd}
T {input pair, sixteen devices at 0.5 uA (the replica density), n-well on vdd} 0 -560 0 0 0.4 0.4 {}
T {body effect lifts the tail so the pair keeps its VSD at ff_hot} 0 -530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=MA1
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l21 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l22 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -440 0 0 {name=MB1
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l25 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l26 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -440 0 0 {name=MA2
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l29 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 140 -440 0 0 {name=l30 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 180 -470 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -440 0 0 {name=MB2
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -410 0 0 {name=l33 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 840 -440 0 0 {name=l34 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 880 -470 0 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -440 0 0 {name=MA3
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -410 0 0 {name=l37 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l38 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 340 -470 0 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 -440 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -440 0 0 {name=MB3
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -410 0 0 {name=l41 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l42 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1040 -470 0 0 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1040 -440 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -440 0 0 {name=MA4
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -410 0 0 {name=l45 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l46 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 500 -470 0 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 -440 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -280 0 0 {name=MA8
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -250 0 0 {name=l937 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l938 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 1140 -310 0 0 {name=l939 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l940 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -280 0 0 {name=MA7
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l929 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 940 -280 0 0 {name=l930 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 980 -310 0 0 {name=l931 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l932 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -280 0 0 {name=MA6
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l921 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l922 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 820 -310 0 0 {name=l923 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l924 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -280 0 0 {name=MA5
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -250 0 0 {name=l913 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l914 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 660 -310 0 0 {name=l915 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 660 -280 0 0 {name=l916 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -440 0 0 {name=MB4
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -410 0 0 {name=l49 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1160 -440 0 0 {name=l50 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 -440 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -280 0 0 {name=MB8
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -250 0 0 {name=l941 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l942 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1840 -310 0 0 {name=l943 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1840 -280 0 0 {name=l944 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -280 0 0 {name=MB7
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l933 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1640 -280 0 0 {name=l934 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1680 -310 0 0 {name=l935 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l936 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -280 0 0 {name=MB6
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l925 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1480 -280 0 0 {name=l926 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=l927 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l928 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -280 0 0 {name=MB5
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -250 0 0 {name=l917 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l918 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1360 -310 0 0 {name=l919 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1360 -280 0 0 {name=l920 sig_type=std_logic lab=vdd}
T {loads set their own output CM} 0 -240 0 0 0.4 0.4 {}
T {W/L of 48 at 4 units keeps the load VGS low, for pair VSD at fs_hot} 0 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=MLP
L=2
W=96
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l53 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l54 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -120 0 0 {name=MLN
L=2
W=96
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l57 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l58 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -120 0 0 {name=RCP
L=1050
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l61 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l62 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -120 0 0 {name=RCN
L=1050
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l64 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l65 sig_type=std_logic lab=loadgate}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l66 sig_type=std_logic lab=vss}
T {1 Mohm each, CM sense only} 0 -30 0 0 0.3 0.3 {}
T {At 1.4 Mohm the output common mode still moved at the end of amplify at the slow corners} 0 0 0 0 0.3 0.3 {}
T {output sources, six bias units a side} 1400 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -760 0 0 {name=MSP1
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l67 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 -760 0 0 {name=l68 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1420 -790 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -760 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -560 0 0 {name=MSN1
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l71 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l72 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -760 0 0 {name=MSP2
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -730 0 0 {name=l75 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1540 -760 0 0 {name=l76 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1580 -790 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -760 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -560 0 0 {name=MSN2
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -530 0 0 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1540 -560 0 0 {name=l80 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1580 -590 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -760 0 0 {name=MSP3
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -730 0 0 {name=l83 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1700 -760 0 0 {name=l84 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1740 -790 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -760 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -560 0 0 {name=MSN3
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -530 0 0 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1700 -560 0 0 {name=l88 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1740 -590 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -560 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -760 0 0 {name=MSP4
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -730 0 0 {name=l91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1860 -760 0 0 {name=l92 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1900 -790 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -760 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -560 0 0 {name=MSN4
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1860 -560 0 0 {name=l96 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1900 -590 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -560 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -760 0 0 {name=MSP5
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -730 0 0 {name=l99 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 -760 0 0 {name=l100 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2060 -790 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 -760 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -560 0 0 {name=MSN5
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -530 0 0 {name=l103 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 -560 0 0 {name=l104 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2060 -590 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 -560 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -760 0 0 {name=MSP6
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -730 0 0 {name=l107 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2180 -760 0 0 {name=l108 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2220 -790 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -760 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -560 0 0 {name=MSN6
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -530 0 0 {name=l111 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l112 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2220 -590 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -560 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {cascoded common source, 159/96 of the load} 1400 -360 0 0 0.4 0.4 {}
T {Sized to balance the six sources with cmfb near pbias at the 0.2 V reset level. Each 1% of imbalance moves a held-reset virtual ground by about 3 mV.} 1400 -330 0 0 0.3 0.3 {}
T {The cascode gates sit on ncasc, an nfet diode of their own, so the lower device keeps 0.15 to 0.18 V in amplify at every corner (on the tail it kept 68 mV at fs_hot).} 1400 -300 0 0 0.3 0.3 {}
T {ncasc feeds no current-setting gate, because the cascodes move about 70 fC at each phase edge.} 1400 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -220 0 0 {name=MNP
L=2
W=159
nf=26
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l115 sig_type=std_logic lab=cascp}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l116 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -220 0 0 {name=MNN
L=2
W=159
nf=26
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l119 sig_type=std_logic lab=cascn}
C {devices/lab_pin.sym} 1580 -220 0 0 {name=l120 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 1620 -190 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -220 0 0 {name=MCP
L=1
W=60
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l145 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1780 -220 0 0 {name=l146 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1820 -190 0 0 {name=l147 sig_type=std_logic lab=cascp}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -220 0 0 {name=MCN
L=1
W=60
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l149 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1980 -220 0 0 {name=l150 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2020 -190 0 0 {name=l151 sig_type=std_logic lab=cascn}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l152 sig_type=std_logic lab=vss}
T {Miller compensation} 0 120 0 0 0.4 0.4 {}
T {Rz about 2.6/gm2, a LHP zero in both phases; Cc of 31.5 um sets the amplify noise band, as far as settling at ss_cold allows} 0 150 0 0 0.3 0.3 {}
T {Cx (40 um) joins in reset through a switch at the output, which sits at 0.2 V, and narrows the reset noise band.} 0 175 0 0 0.3 0.3 {}
T {Cx floats in amplify and adds no load} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 280 0 0 {name=RZP
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 250 0 0 {name=l123 sig_type=std_logic lab=firstp}
C {devices/lab_pin.sym} 0 310 0 0 {name=l124 sig_type=std_logic lab=millerp}
C {devices/lab_pin.sym} -20 280 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 280 0 0 {name=CCP model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 250 0 0 {name=l126 sig_type=std_logic lab=millerp}
C {devices/lab_pin.sym} 160 310 0 0 {name=l127 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 280 0 0 {name=CXP model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 250 0 0 {name=l128 sig_type=std_logic lab=millerp}
C {devices/lab_pin.sym} 320 310 0 0 {name=l129 sig_type=std_logic lab=switchp}
C {sky130_fd_pr/nfet_01v8.sym} 480 280 0 0 {name=MWP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 250 0 0 {name=l130 sig_type=std_logic lab=switchp}
C {devices/lab_pin.sym} 460 280 0 0 {name=l131 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 500 310 0 0 {name=l132 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 280 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 280 0 0 {name=RZN
L=40
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 250 0 0 {name=l134 sig_type=std_logic lab=firstn}
C {devices/lab_pin.sym} 700 310 0 0 {name=l135 sig_type=std_logic lab=millern}
C {devices/lab_pin.sym} 680 280 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 280 0 0 {name=CCN model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 0 {name=l137 sig_type=std_logic lab=millern}
C {devices/lab_pin.sym} 860 310 0 0 {name=l138 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 280 0 0 {name=CXN model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l139 sig_type=std_logic lab=millern}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l140 sig_type=std_logic lab=switchn}
C {sky130_fd_pr/nfet_01v8.sym} 1180 280 0 0 {name=MWN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l141 sig_type=std_logic lab=switchn}
C {devices/lab_pin.sym} 1160 280 0 0 {name=l142 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1200 310 0 0 {name=l143 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l144 sig_type=std_logic lab=vss}
T {cascode bias, a quarter unit into an nfet diode} 2500 -360 0 0 0.4 0.4 {}
T {long pfet for a quarter of the bias unit; the MOS capacitor holds ncasc against the cascodes' kicks} 2500 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -220 0 0 {name=MCB
L=12
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -250 0 0 {name=l9001 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -220 0 0 {name=l9002 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2520 -190 0 0 {name=l9003 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2520 -220 0 0 {name=l9004 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -220 0 0 {name=MCD
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -250 0 0 {name=l9005 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2680 -220 0 0 {name=l9006 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2720 -190 0 0 {name=l9007 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -220 0 0 {name=l9008 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -220 0 0 {name=MCC
L=10
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -250 0 0 {name=l9009 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 -220 0 0 {name=l9010 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2920 -190 0 0 {name=l9011 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -220 0 0 {name=l9012 sig_type=std_logic lab=vss}
