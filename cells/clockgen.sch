v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -1080 0 0 {name=p4 lab=hold_reset}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=hold_amplify}
C {devices/opin.sym} -400 -1000 0 0 {name=p6 lab=ph1}
C {devices/opin.sym} -400 -960 0 0 {name=p7 lab=ph1b}
C {devices/opin.sym} -400 -920 0 0 {name=p8 lab=ph1e}
C {devices/opin.sym} -400 -880 0 0 {name=p9 lab=ph2}
C {devices/opin.sym} -400 -840 0 0 {name=p10 lab=ph2b}
C {devices/opin.sym} -400 -800 0 0 {name=p11 lab=q1}
C {devices/opin.sym} -400 -760 0 0 {name=p12 lab=q1b}
C {devices/opin.sym} -400 -720 0 0 {name=p13 lab=q2}
C {devices/opin.sym} -400 -680 0 0 {name=p14 lab=q2b}
T {free-running phases} -100 -620 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -100 -500 0 0 {name=xclkb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -140 -500 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -60 -500 0 1 {name=l16 sig_type=std_logic lab=clkb}
C {sky130_stdcells/and2_1.sym} 100 -560 0 0 {name=xqand1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -580 0 0 {name=l17 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 40 -540 0 0 {name=l18 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 160 -560 0 1 {name=l19 sig_type=std_logic lab=qn1}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -500 0 0 {name=Rq1
L=280
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -530 0 0 {name=l20 sig_type=std_logic lab=qn1}
C {devices/lab_pin.sym} 260 -470 0 0 {name=l21 sig_type=std_logic lab=qd1}
C {devices/lab_pin.sym} 240 -500 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -500 0 0 {name=Cq1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -530 0 0 {name=l23 sig_type=std_logic lab=qd1}
C {devices/lab_pin.sym} 360 -470 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand2_1.sym} 520 -560 0 0 {name=xqnand1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -580 0 0 {name=l25 sig_type=std_logic lab=qn1}
C {devices/lab_pin.sym} 460 -540 0 0 {name=l26 sig_type=std_logic lab=qd1}
C {devices/lab_pin.sym} 580 -560 0 1 {name=l27 sig_type=std_logic lab=q1b}
C {sky130_stdcells/inv_1.sym} 680 -560 0 0 {name=xqinv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 -560 0 0 {name=l28 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l29 sig_type=std_logic lab=q1}
C {sky130_stdcells/and2_1.sym} 100 -260 0 0 {name=xqand2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -280 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l31 sig_type=std_logic lab=q1b}
C {devices/lab_pin.sym} 160 -260 0 1 {name=l32 sig_type=std_logic lab=qn2}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -200 0 0 {name=Rq2
L=280
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -230 0 0 {name=l33 sig_type=std_logic lab=qn2}
C {devices/lab_pin.sym} 260 -170 0 0 {name=l34 sig_type=std_logic lab=qd2}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -200 0 0 {name=Cq2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l36 sig_type=std_logic lab=qd2}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand2_1.sym} 520 -260 0 0 {name=xqnand2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -280 0 0 {name=l38 sig_type=std_logic lab=qn2}
C {devices/lab_pin.sym} 460 -240 0 0 {name=l39 sig_type=std_logic lab=qd2}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l40 sig_type=std_logic lab=q2b}
C {sky130_stdcells/inv_1.sym} 680 -260 0 0 {name=xqinv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 -260 0 0 {name=l41 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l42 sig_type=std_logic lab=q2}
T {The RC sets the gap, so it tracks poly and MIM} 260 -690 0 0 0.3 0.3 {}
T {instead of the 1.8 V gates, which slow 10x at 1.1 V ss} 260 -660 0 0 0.3 0.3 {}
T {280 um of 0.35 um poly, about 260 kohm} 260 -630 0 0 0.3 0.3 {}
T {5 x 5 um MIM, about 55 fF} 260 -600 0 0 0.3 0.3 {}
T {held phases} -100 20 0 0 0.3 0.3 {}
T {hold_reset wins} -100 50 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} -100 140 0 0 {name=xhold1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 120 0 0 {name=l43 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -160 160 0 0 {name=l44 sig_type=std_logic lab=hold_amplify}
C {devices/lab_pin.sym} -40 140 0 1 {name=l45 sig_type=std_logic lab=amplify_b}
C {sky130_stdcells/nor2_1.sym} -100 280 0 0 {name=xhold2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 260 0 0 {name=l46 sig_type=std_logic lab=amplify_b}
C {devices/lab_pin.sym} -160 300 0 0 {name=l47 sig_type=std_logic lab=hold_reset}
C {devices/lab_pin.sym} -40 280 0 1 {name=l48 sig_type=std_logic lab=clk_held}
C {sky130_stdcells/inv_1.sym} -100 420 0 0 {name=xheldb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -140 420 0 0 {name=l49 sig_type=std_logic lab=clk_held}
C {devices/lab_pin.sym} -60 420 0 1 {name=l50 sig_type=std_logic lab=clk_heldb}
C {sky130_stdcells/and2_1.sym} 100 140 0 0 {name=xpand1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 120 0 0 {name=l51 sig_type=std_logic lab=clk_heldb}
C {devices/lab_pin.sym} 40 160 0 0 {name=l52 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 160 140 0 1 {name=l53 sig_type=std_logic lab=pn1}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 200 0 0 {name=Rp1
L=280
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l54 sig_type=std_logic lab=pn1}
C {devices/lab_pin.sym} 260 230 0 0 {name=l55 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=Cp1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 0 {name=l57 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 360 230 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 340 0 0 {name=Rpe1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 310 0 0 {name=l59 sig_type=std_logic lab=pn1}
C {devices/lab_pin.sym} 260 370 0 0 {name=l60 sig_type=std_logic lab=pe1}
C {devices/lab_pin.sym} 240 340 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 340 0 0 {name=Cpe1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 310 0 0 {name=l62 sig_type=std_logic lab=pe1}
C {devices/lab_pin.sym} 360 370 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand2_1.sym} 520 140 0 0 {name=xpnand1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 120 0 0 {name=l64 sig_type=std_logic lab=pe1}
C {devices/lab_pin.sym} 460 160 0 0 {name=l65 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 580 140 0 1 {name=l66 sig_type=std_logic lab=ph1b}
C {sky130_stdcells/inv_1.sym} 680 140 0 0 {name=xpinv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 140 0 0 {name=l67 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 720 140 0 1 {name=l68 sig_type=std_logic lab=ph1}
C {sky130_stdcells/and2_1.sym} 100 440 0 0 {name=xpand2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 420 0 0 {name=l69 sig_type=std_logic lab=clk_held}
C {devices/lab_pin.sym} 40 460 0 0 {name=l70 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 160 440 0 1 {name=l71 sig_type=std_logic lab=pn2}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 500 0 0 {name=Rp2
L=280
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 470 0 0 {name=l72 sig_type=std_logic lab=pn2}
C {devices/lab_pin.sym} 260 530 0 0 {name=l73 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 240 500 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 500 0 0 {name=Cp2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 0 {name=l75 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 360 530 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand2_1.sym} 520 440 0 0 {name=xpnand2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 420 0 0 {name=l77 sig_type=std_logic lab=pn2}
C {devices/lab_pin.sym} 460 460 0 0 {name=l78 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 580 440 0 1 {name=l79 sig_type=std_logic lab=ph2b}
C {sky130_stdcells/inv_1.sym} 680 440 0 0 {name=xpinv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 440 0 0 {name=l80 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 720 440 0 1 {name=l81 sig_type=std_logic lab=ph2}
T {early reset phase} 800 20 0 0 0.3 0.3 {}
T {small RC keeps ph1 up about 6 ns} 800 50 0 0 0.3 0.3 {}
T {after ph1e falls at ff_cold} 800 80 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 900 140 0 0 {name=xearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 120 0 0 {name=l82 sig_type=std_logic lab=pn1}
C {devices/lab_pin.sym} 840 160 0 0 {name=l83 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 960 140 0 1 {name=l84 sig_type=std_logic lab=ph1e}
