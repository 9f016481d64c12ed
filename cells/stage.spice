* Reset-opamp sample-and-hold-and-gain stage, top level

.subckt stage vdd vss inp inn vcm outp outn clk hold_reset hold_amplify precharge
+ short_inputs mux_en mux_sel0 mux_sel1 atest

xbias vdd vss pbias nbias bias
xclockgen vdd vss clk hold_reset hold_amplify ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b clockgen
xdivider vdd vss inp inn xp xn ph2 short_inputs divider
xcore vdd vss vgp vgn outp outn outp outn xp xn tail cmfb pbias vg_ref vcm
+ precharge ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b core
xvgref vss vcm vg_ref vgref
xmux vdd vss outp outn vgp vgn atest mux_en mux_sel0 mux_sel1 ph1e mux

* Estimated wire loads outside the core
* Routing capacitance to the substrate between the core and the cells around it (the core's
* own wiring comes with its extracted netlist). These are estimates, not devices.
cw_vgp vgp vss 3f
cw_vgn vgn vss 3f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_xp xp vss 10f
cw_xn xn vss 10f
cw_pbias pbias vss 20f
cw_ph1 ph1 vss 30f
cw_ph1b ph1b vss 20f
cw_ph1e ph1e vss 30f
cw_ph2 ph2 vss 40f
cw_ph2b ph2b vss 20f
cw_q1 q1 vss 15f
cw_q1b q1b vss 15f
cw_q2 q2 vss 15f
cw_q2b q2b vss 15f
cw_atest atest vss 10f

.ends stage
