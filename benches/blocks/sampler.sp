* sampler block bench: charge transfer and switch injection, ideal opamp fixture

.param tper=5u
.param ratio={1/3}
.param vcmin=0.6

vdd vdd 0 {vdd}

* phases; ph1e leads ph1 by 100 ns here so the injection step settles before ph1 falls
vph1 ph1 0 pulse({vdd} 0 2.48u 2n 2n 2.518u {tper})
vph1e ph1e 0 pulse({vdd} 0 2.38u 2n 2n 2.618u {tper})
vph2 ph2 0 pulse(0 {vdd} 2.502u 2n 2n 2.476u {tper})

* divider fixture: x moves to r times the input as ph2 rises and back as ph1 rises
vdivide divide 0 pulse(0 1 2.502u 2n 2n 2.496u {tper})
vdiff diff 0 pwl(0 0.25 5.01u 0.25 5.02u -0.25 10.01u -0.25 10.02u 0.25)
bxp xp 0 v = (vcmin + 0.5 * v(diff)) * (1 - (1 - ratio) * v(divide))
bxn xn 0 v = (vcmin - 0.5 * v(diff)) * (1 - (1 - ratio) * v(divide))

* ideal single-ended amplifiers around 0.2 V: 1 mS, gain 1e5, 80 MHz with the load
vref vref 0 0.2
gampp outp vref vgp vref 1m
rampp outp vref 100Meg
gampn outn vref vgn vref 1m
rampn outn vref 100Meg
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

xdut 0 vgp vgn outp outn xp xn ph1 ph1e ph2 sampler

.save v(outp) v(outn) v(vgp) v(vgn) v(diff)

.control
tran 1n 12.5u 0 5n
let vod = v(outp) - v(outn)
let vocm = 0.5 * (v(outp) + v(outn))

* charge left on each node by a switch, from the output step it causes across Cf (0.75 pF)
meas tran out_before_reset find v(outp) at=7.37u
meas tran out_after_reset find v(outp) at=7.47u
meas tran out_before_ground find v(outp) at=7.475u
meas tran out_after_ground find v(outp) at=7.5u
meas tran out_before_cross find v(outp) at=9.97u
meas tran out_after_cross find v(outp) at=9.995u
let q_reset_fc = abs(0.75e3 * (out_after_reset - out_before_reset))
let q_ground_fc = abs(0.75e3 * (out_after_ground - out_before_ground))
let q_cross_fc = abs(0.75e3 * (out_after_cross - out_before_cross))
echo "q_reset_fc = $&q_reset_fc"
echo "q_ground_fc = $&q_ground_fc"
echo "q_cross_fc = $&q_cross_fc"

* gain and common mode at the end of amplify, plus then minus input
meas tran vod_plus find vod at=4.97u
meas tran vod_minus find vod at=9.97u
let gain_error_pct = 100 * ((vod_plus - vod_minus) / (2 * 0.5) - 1)
echo "gain_error_pct = $&gain_error_pct"
meas tran vocm_plus find vocm at=4.97u
meas tran vocm_minus find vocm at=9.97u
let vocm_err_mv = 1000 * (0.5 * (vocm_plus + vocm_minus) - 0.6)
echo "vocm_err_mv = $&vocm_err_mv"
.endc

.end
