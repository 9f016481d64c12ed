clockgen block testbench
.param vdd=1.2
.param half={vdd/2}

vsup vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
xrclk clk_source clk 0 sky130_fd_pr__res_high_po_0p69 L=1.1 mult=1 m=1
vhold_reset hold_reset 0 pwl(0 0 11u 0 11.002u {vdd} 21u {vdd} 21.002u 0 35u 0 35.002u {vdd} 45u {vdd} 45.002u 0)
vhold_amplify hold_amplify 0 pwl(0 0 23u 0 23.002u {vdd} 33u {vdd} 33.002u 0 35u 0 35.002u {vdd} 45u {vdd} 45.002u 0)

xdut vdd 0 clk hold_reset hold_amplify ph1 ph1b ph1e ph2 ph2b q1 q1b q2 q2b clockgen

* about 50 fF of switch gates and wiring on every output
xc1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc2 ph1b 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc3 ph1e 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc4 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc5 ph2b 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc6 q1 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc7 q1b 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc8 q2 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xc9 q2b 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

.save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2b) v(q1) v(q2) i(vsup)
.tran 1n 47u

* gaps in the second period, clk rising at 7.5 us and falling at 10 us
.meas tran gap_ph_rise trig v(ph1) val={half} fall=1 td=7u targ v(ph2) val={half} rise=1 td=7u
.meas tran gap_ph_fall trig v(ph2) val={half} fall=1 td=9u targ v(ph1) val={half} rise=1 td=9u
.meas tran gap_q_rise trig v(q1) val={half} fall=1 td=7u targ v(q2) val={half} rise=1 td=7u
.meas tran gap_q_fall trig v(q2) val={half} fall=1 td=9u targ v(q1) val={half} rise=1 td=9u
.meas tran t_nonoverlap_ns param='1e9*min(min(gap_ph_rise, gap_ph_fall), min(gap_q_rise, gap_q_fall))'
.meas tran t_gap_max_ns param='1e9*max(max(gap_ph_rise, gap_ph_fall), max(gap_q_rise, gap_q_fall))'
.meas tran early trig v(ph1e) val={half} fall=1 td=7u targ v(ph1) val={half} fall=1 td=7u
.meas tran t_early_ns param='1e9*early'
.meas tran lag trig v(ph1) val={half} rise=1 td=9u targ v(ph1e) val={half} rise=1 td=9u
.meas tran t_ph1e_lag_ns param='1e9*lag'
.meas tran clk_delay trig v(clk) val={half} rise=1 td=7u targ v(ph2) val={half} rise=1 td=7u
.meas tran t_clk_to_ph2_ns param='1e9*clk_delay'

.meas tran isup avg i(vsup) from=5u to=10u
.meas tran idd_ua param='-1e6*isup'

* holds: hold_reset 11 to 21 us, hold_amplify 23 to 33 us, both 35 to 45 us
.meas tran reset_ph1 min v(ph1) from=12u to=21u
.meas tran reset_ph1e min v(ph1e) from=12u to=21u
.meas tran reset_ph2 max v(ph2) from=12u to=21u
.meas tran amplify_ph2 min v(ph2) from=24u to=33u
.meas tran amplify_ph1 max v(ph1) from=24u to=33u
.meas tran amplify_ph1e max v(ph1e) from=24u to=33u
.meas tran both_ph1 min v(ph1) from=36u to=45u
.meas tran both_ph2 max v(ph2) from=36u to=45u
.meas tran free_q1 pp v(q1) from=12u to=33u
.meas tran free_q2 pp v(q2) from=12u to=33u
.meas tran hold_ok param='(reset_ph1 > 0.9*vdd) * (reset_ph1e > 0.9*vdd) * (reset_ph2 < 0.1*vdd) * (amplify_ph2 > 0.9*vdd) * (amplify_ph1 < 0.1*vdd) * (amplify_ph1e < 0.1*vdd) * (both_ph1 > 0.9*vdd) * (both_ph2 < 0.1*vdd) * (free_q1 > 0.9*vdd) * (free_q2 > 0.9*vdd)'
.end
