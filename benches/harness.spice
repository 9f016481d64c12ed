* Stage with its source impedances and loads, shared by the stage testbenches

.subckt harness vdd vss sig_p sig_n vcm_src clk_src hold_reset_src hold_amplify_src
+ precharge_src short_src mux_en_src mux_sel0_src mux_sel1_src outp outn atest inp inn

* Channel and reference, 1 kohm each
xrsp sig_p inp vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrsn sig_n inn vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrvcm vcm_src vcm vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1

* Clock and sequencer lines, 1 kohm each
xrclk clk_src clk vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrhr hold_reset_src hold_reset vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrha hold_amplify_src hold_amplify vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrpre precharge_src precharge vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrsh short_src short_inputs vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrme mux_en_src mux_en vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrm0 mux_sel0_src mux_sel0 vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1
xrm1 mux_sel1_src mux_sel1 vss sky130_fd_pr__res_high_po_0p69 L=1 mult=1 m=1

xstage vdd vss inp inn vcm outp outn clk hold_reset hold_amplify precharge
+ short_inputs mux_en mux_sel0 mux_sel1 atest stage

* Converter sampling capacitor, 2 pF a side
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* Test pad and tester, 5 pF
xpad atest vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

.ends harness
