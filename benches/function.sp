* function: whole stage from power-up, staircase of eight input levels

.include $ROOT/cells/stage.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/cosim/sequencer_cosim.spice

.param vicm = 0.6
.param step = {0.5/7}
.param v0 = -0.25
.param v1 = {v0 + step}
.param v2 = {v0 + 2*step}
.param v3 = {v0 + 3*step}
.param v4 = {v0 + 4*step}
.param v5 = {v0 + 5*step}
.param v6 = {v0 + 6*step}
.param v7 = 0.25

* Supply ramp, and the chip's power-on reset to the sequencer. The reset follows the
* supply until its detector wakes at 2 us, then holds the sequencer until the ramp ends.
vsupply vdd 0 pwl(0 0 5u {vdd})
vpor rst_n 0 pwl(0 0 2u {0.4*vdd} 2.002u 0 5u 0 5.002u {vdd})

* Clock: amplify from 7.5 us + 5k us, reset from 10 us + 5k us. Precharge ends at the
* seventh rising edge (37.5 us), so the staircase starts at 45 us.
vclk clk 0 pulse(0 {vdd} 7.5u 2n 2n {2.5u - 2n} 5u)

* Staircase, a level a period, changed at the start of reset so that the input is
* steady when ph1e samples it
vsigp sigp 0 pwl(0 {vicm}
+ 45u {vicm} 45.002u {vicm + v0/2}
+ 50u {vicm + v0/2} 50.002u {vicm + v1/2}
+ 55u {vicm + v1/2} 55.002u {vicm + v2/2}
+ 60u {vicm + v2/2} 60.002u {vicm + v3/2}
+ 65u {vicm + v3/2} 65.002u {vicm + v4/2}
+ 70u {vicm + v4/2} 70.002u {vicm + v5/2}
+ 75u {vicm + v5/2} 75.002u {vicm + v6/2}
+ 80u {vicm + v6/2} 80.002u {vicm + v7/2})
vsign sign 0 pwl(0 {vicm}
+ 45u {vicm} 45.002u {vicm - v0/2}
+ 50u {vicm - v0/2} 50.002u {vicm - v1/2}
+ 55u {vicm - v1/2} 55.002u {vicm - v2/2}
+ 60u {vicm - v2/2} 60.002u {vicm - v3/2}
+ 65u {vicm - v3/2} 65.002u {vicm - v4/2}
+ 70u {vicm - v4/2} 70.002u {vicm - v5/2}
+ 75u {vicm - v5/2} 75.002u {vicm - v6/2}
+ 80u {vicm - v6/2} 80.002u {vicm - v7/2})
vvcm vcmsrc 0 {vicm}

* Sequencer, its gate netlist co-simulated: its power-up precharge only
xseq vdd 0 clk rst_n 0 pre hold_reset hold_amplify short mux_en mux_sel0 mux_sel1 busy sequencer_cosim
xh vdd 0 sigp sign vcmsrc clk hold_reset hold_amplify pre short mux_en mux_sel0 mux_sel1 outp outn atest inp inn harness

.save v(outp) v(outn) v(inp) v(inn) v(xh.xstage.vgp) v(xh.xstage.vgn) v(xh.xstage.cmfb) v(xh.xstage.tail)

.control
tran 2n 85.1u 0 10n

* Input at the end of reset, output at the end of amplify
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
meas tran vi0 find vid at=47.49u
meas tran vi1 find vid at=52.49u
meas tran vi2 find vid at=57.49u
meas tran vi3 find vid at=62.49u
meas tran vi4 find vid at=67.49u
meas tran vi5 find vid at=72.49u
meas tran vi6 find vid at=77.49u
meas tran vi7 find vid at=82.49u
meas tran vo0 find vod at=49.99u
meas tran vo1 find vod at=54.99u
meas tran vo2 find vod at=59.99u
meas tran vo3 find vod at=64.99u
meas tran vo4 find vod at=69.99u
meas tran vo5 find vod at=74.99u
meas tran vo6 find vod at=79.99u
meas tran vo7 find vod at=84.99u

* Worst error against twice the input, share of the 1 V span
let errors = vector(8)
let errors[0] = abs(vo0 - 2*vi0)
let errors[1] = abs(vo1 - 2*vi1)
let errors[2] = abs(vo2 - 2*vi2)
let errors[3] = abs(vo3 - 2*vi3)
let errors[4] = abs(vo4 - 2*vi4)
let errors[5] = abs(vo5 - 2*vi5)
let errors[6] = abs(vo6 - 2*vi6)
let errors[7] = abs(vo7 - 2*vi7)
let worst_error_pct = 100*vecmax(errors)/1.0
print worst_error_pct
wrdata function.dat v(outp) v(outn) v(inp) v(inn) v(xh.xstage.vgp) v(xh.xstage.vgn) v(xh.xstage.cmfb) v(xh.xstage.tail)
.endc

.end
