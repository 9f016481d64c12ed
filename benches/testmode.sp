* testmode: the sequencer's production test on the stage, at transistor level

.include $ROOT/cells/stage.spice
.include $ROOT/benches/harness.spice

.param vicm = 0.6
.param fs = 0.25

* Supply ramp, power-on reset, and the tester's request after the precharge
vsupply vdd 0 pwl(0 0 5u {vdd})
vpor rst_n 0 pwl(0 0 5u 0 5.002u {vdd})
vrequest request 0 pwl(0 0 40u 0 40.002u {vdd} 45u {vdd} 45.002u 0)
vclk clk 0 pulse(0 {vdd} 7.5u 2n 2n {2.5u - 2n} 5u)

* Full scale from the tester, so that the input short has something to remove and the
* gain readout puts outp near 0.85 V
vsigp sigp 0 {vicm + fs/2}
vsign sign 0 {vicm - fs/2}
vvcm vcmsrc 0 {vicm}

xseq vdd 0 clk rst_n request pre hold_reset hold_amplify short mux_en mux_sel0 mux_sel1 busy sequencer
xh vdd 0 sigp sign vcmsrc clk hold_reset hold_amplify pre short mux_en mux_sel0 mux_sel1 outp outn atest inp inn harness

.save v(vdd) v(outp) v(outn) v(atest) v(inp) v(inn) v(xh.xstage.xp) v(xh.xstage.xn) v(xh.xstage.vgp)
+ v(xh.xstage.vgn) v(hold_reset) v(hold_amplify) v(short) v(mux_en) v(busy)

.control
tran 10n 295u 0 50n
let half = vecmax(v(vdd))/2
let x_difference = v(xh.xstage.xp) - v(xh.xstage.xn)
let pin_difference = v(inp) - v(inn)
let vgp_read = v(atest) - v(xh.xstage.vgp)
let vgn_read = v(atest) - v(xh.xstage.vgn)
let outp_read = v(atest) - v(outp)
let outn_read = v(atest) - v(outn)

* Order of the short and the held reset
meas tran short_on when v(short)=$&half rise=1
meas tran reset_off when v(hold_reset)=$&half fall=1
let short_lead_us = (reset_off - short_on) * 1e6
print short_lead_us

* Input difference that the short leaves on the divider nodes when the offset readout's
* held amplify takes its sample
meas tran offset_start when v(hold_amplify)=$&half rise=1
let sample_time = offset_start - 100n
meas tran x_left find x_difference at=$&sample_time
meas tran pins find pin_difference at=$&sample_time
let short_left_pct = 100 * abs(x_left / pins)
print short_left_pct

* Readout windows: the mux is on from the second period of each slot to the start of its
* last, and every readout is taken just before the mux opens again
meas tran w1 when v(mux_en)=$&half fall=1
meas tran w2 when v(mux_en)=$&half fall=2
meas tran w3 when v(mux_en)=$&half fall=3
meas tran w4 when v(mux_en)=$&half fall=4
meas tran w5 when v(mux_en)=$&half fall=5
meas tran w6 when v(mux_en)=$&half fall=6
let t1 = w1 - 50n
let t2 = w2 - 50n
let t3 = w3 - 50n
let t4 = w4 - 50n
let t5 = w5 - 50n
let t6 = w6 - 50n
meas tran read_vgp find vgp_read at=$&t1
meas tran read_vgn find vgn_read at=$&t2
meas tran read_offset_outp find outp_read at=$&t3
meas tran read_offset_outn find outn_read at=$&t4
meas tran read_gain_outp find outp_read at=$&t5
meas tran read_gain_outn find outn_read at=$&t6
let reads = vector(6)
let reads[0] = abs(read_vgp)
let reads[1] = abs(read_vgn)
let reads[2] = abs(read_offset_outp)
let reads[3] = abs(read_offset_outn)
let reads[4] = abs(read_gain_outp)
let reads[5] = abs(read_gain_outn)
let readout_error_mv = 1000 * vecmax(reads)
print readout_error_mv
meas tran open5 when v(mux_en)=$&half rise=5
let window_us = (w5 - open5) * 1e6
print window_us

* Held amplify on the shorted inputs: offset at the normal output common mode
meas tran offset_p find v(outp) at=$&t4
meas tran offset_n find v(outn) at=$&t4
let held_offset_mv = 1000 * (offset_p - offset_n)
let held_vocm_err_mv = 1000 * ((offset_p + offset_n)/2 - 0.6)
print held_offset_mv
print held_vocm_err_mv

* Held amplify on the tester's input, as the tester reads it
meas tran gain_p find v(atest) at=$&t5
meas tran gain_n find v(atest) at=$&t6
meas tran gain_start when v(hold_amplify)=$&half rise=2
let gain_sample = gain_start - 100n
meas tran gain_pins find pin_difference at=$&gain_sample
let read_outp_v = gain_p
let read_gain = (gain_p - gain_n) / gain_pins
print read_outp_v
print read_gain

wrdata testmode.dat v(outp) v(outn) v(atest) v(hold_reset) v(hold_amplify) v(short) v(mux_en)
.endc

.end
