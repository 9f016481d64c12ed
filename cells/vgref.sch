v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -500 30 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} -500 60 0 0 {name=p3 lab=vg_ref}
T {reference divider, vg_ref = vcm / 3} -330 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -250 0 0 0 {name=Rref1 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 -30 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -250 30 0 0 {name=l19 sig_type=std_logic lab=ref11}
C {devices/lab_pin.sym} -270 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -250 100 0 0 {name=Rref2 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 70 0 0 {name=l21 sig_type=std_logic lab=ref11}
C {devices/lab_pin.sym} -250 130 0 0 {name=l22 sig_type=std_logic lab=ref10}
C {devices/lab_pin.sym} -270 100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -250 200 0 0 {name=Rref3 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 170 0 0 {name=l24 sig_type=std_logic lab=ref10}
C {devices/lab_pin.sym} -250 230 0 0 {name=l25 sig_type=std_logic lab=ref9}
C {devices/lab_pin.sym} -270 200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -250 300 0 0 {name=Rref4 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 270 0 0 {name=l27 sig_type=std_logic lab=ref9}
C {devices/lab_pin.sym} -250 330 0 0 {name=l28 sig_type=std_logic lab=ref8}
C {devices/lab_pin.sym} -270 300 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -250 400 0 0 {name=Rref5 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 370 0 0 {name=l30 sig_type=std_logic lab=ref8}
C {devices/lab_pin.sym} -250 430 0 0 {name=l31 sig_type=std_logic lab=ref7}
C {devices/lab_pin.sym} -270 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -250 500 0 0 {name=Rref6 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 470 0 0 {name=l33 sig_type=std_logic lab=ref7}
C {devices/lab_pin.sym} -250 530 0 0 {name=l34 sig_type=std_logic lab=ref6}
C {devices/lab_pin.sym} -270 500 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -330 0 0 0 {name=Rref7 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -330 -30 0 0 {name=l36 sig_type=std_logic lab=ref6}
C {devices/lab_pin.sym} -330 30 0 0 {name=l37 sig_type=std_logic lab=ref5}
C {devices/lab_pin.sym} -350 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -330 100 0 0 {name=Rref8 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -330 70 0 0 {name=l39 sig_type=std_logic lab=ref5}
C {devices/lab_pin.sym} -330 130 0 0 {name=l40 sig_type=std_logic lab=vg_ref}
C {devices/lab_pin.sym} -350 100 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -330 200 0 0 {name=Rref9 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -330 170 0 0 {name=l42 sig_type=std_logic lab=vg_ref}
C {devices/lab_pin.sym} -330 230 0 0 {name=l43 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} -350 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -330 300 0 0 {name=Rref10 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -330 270 0 0 {name=l45 sig_type=std_logic lab=ref3}
C {devices/lab_pin.sym} -330 330 0 0 {name=l46 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} -350 300 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -330 400 0 0 {name=Rref11 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -330 370 0 0 {name=l48 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} -330 430 0 0 {name=l49 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} -350 400 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -330 500 0 0 {name=Rref12 L=338.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -330 470 0 0 {name=l51 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} -330 530 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -350 500 0 0 {name=l53 sig_type=std_logic lab=vss}
T {12 units of 167 kohm, 0.3 uA from vcm} -330 620 0 0 0.3 0.3 {}
T {vg_ref drives only the replica gates, so it carries no switched load} -330 650 0 0 0.3 0.3 {}
