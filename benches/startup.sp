* startup: supply ramp from 0 V, bias start-up and stage ready

.include $ROOT/cells/stage.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/cosim/sequencer_cosim.spice

.param vicm = 0.6
.param ramp = 5u

* Supply ramp, and the chip's power-on reset to the sequencer. The reset follows the
* supply until its detector wakes at 2 us, then holds the sequencer until the ramp ends.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vpor rst_n 0 pwl(0 0 2u {0.4*vdd} 2.002u 0 {ramp} 0 {ramp + 2n} {vdd})
vclk clk 0 pulse(0 {vdd} 7.5u 2n 2n {2.5u - 2n} 5u)
vsigp sigp 0 {vicm}
vsign sign 0 {vicm}
vvcm vcmsrc 0 {vicm}

* Sequencer, its gate netlist co-simulated: its power-up precharge only
xseq vdd 0 clk rst_n 0 pre hold_reset hold_amplify short mux_en mux_sel0 mux_sel1 busy sequencer_cosim
xh vdd 0 sigp sign vcmsrc clk hold_reset hold_amplify pre short mux_en mux_sel0 mux_sel1 outp outn atest inp inn harness

.save v(pre) v(xh.xstage.pbias) v(xh.xstage.vgp) v(xh.xstage.vgn) v(xh.xstage.vg_ref) v(vdd)

.control
tran 5n 70u 0 20n

* Bias: the source-gate voltage of the PMOS unit within 1% of its final value
let vsg = v(vdd) - v(xh.xstage.pbias)
meas tran vsg_final find vsg at=69.9u
let bias_error = abs(vsg - vsg_final) / vsg_final
meas tran bias_last when bias_error=0.01 fall=last
meas tran bias_end find bias_error at=69.9u
let t_startup_us = (bias_last - 5u) * 1e6
if bias_end > 0.01
  let t_startup_us = 1000
end
print t_startup_us

* End of the sequencer's precharge
let half = vecmax(v(vdd))/2
meas tran precharge_end when v(pre)=$&half fall=last
let t_precharge_us = precharge_end * 1e6
print t_precharge_us

* Stage ready: virtual-ground common mode within 5 mV of vg_ref at the end of every
* reset phase from then on. The virtual grounds jump at each phase change, so only the
* ends of reset count.
let vg_error = abs((v(xh.xstage.vgp) + v(xh.xstage.vgn))/2 - v(xh.xstage.vg_ref))
meas tran e0 find vg_error at=12.49u
meas tran e1 find vg_error at=17.49u
meas tran e2 find vg_error at=22.49u
meas tran e3 find vg_error at=27.49u
meas tran e4 find vg_error at=32.49u
meas tran e5 find vg_error at=37.49u
meas tran e6 find vg_error at=42.49u
meas tran e7 find vg_error at=47.49u
meas tran e8 find vg_error at=52.49u
meas tran e9 find vg_error at=57.49u
meas tran e10 find vg_error at=62.49u
meas tran e11 find vg_error at=67.49u
let errors = vector(12)
let errors[0] = e0
let errors[1] = e1
let errors[2] = e2
let errors[3] = e3
let errors[4] = e4
let errors[5] = e5
let errors[6] = e6
let errors[7] = e7
let errors[8] = e8
let errors[9] = e9
let errors[10] = e10
let errors[11] = e11
let t_ready_us = 1000
let k = 11
while k >= 0
  if errors[$&k] > 5m
    break
  end
  let t_ready_us = 12.49 + 5*k - 5
  let k = k - 1
end
print t_ready_us
.endc

.end
