divider block testbench
.param vdd=1.2

vsup vdd 0 {vdd}

* inputs at 0.6 V common mode, 0.25 V differential, from 1 kohm a side
vsrcp srcp 0 0.725
vsrcn srcn 0 0.475
xrsrcp srcp inp_r 0 sky130_fd_pr__res_high_po_0p69 L=1.1 mult=1 m=1
xrsrcn srcn inn_r 0 sky130_fd_pr__res_high_po_0p69 L=1.1 mult=1 m=1
vmeasp inp_r inp 0
vmeasn inn_r inn 0

* amplify from 2.5 to 5 us, short from 6.5 us on
vph2 ph2 0 pwl(0 0 2.5u 0 2.502u {vdd} 5u {vdd} 5.002u 0)
vshort short_inputs 0 pwl(0 0 6.5u 0 6.502u {vdd})

xdut vdd 0 inp inn xp xn ph2 short_inputs divider

* C1, 1.5 pF a side, to the virtual ground
vvg vg 0 0.2
xc1p xp vg sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1
xc1n xn vg sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1 m=1

.save v(xp) v(xn) v(inp) v(inn) v(xdut.pfoot) i(vmeasp)

.control
tran 1n 9.5u
let x_diff_wave = v(xp) - v(xn)

meas tran xp_amplify find v(xp) at=4.9u
meas tran xn_amplify find v(xn) at=4.9u
let ratio_r = (xp_amplify / 0.725 + xn_amplify / 0.475) / 2
let ratio_mismatch_pct = 100 * (xp_amplify / 0.725 - xn_amplify / 0.475) / ratio_r
meas tran foot find v(xdut.pfoot) at=4.9u
meas tran string_current find i(vmeasp) at=4.9u
let s1_ohm = foot / string_current

* recovery of xp after S1 opens at 5 us, from r x 0.725 V toward 0.725 V
meas tran x_start find v(xp) at=5u
meas tran x_reset find v(xp) at=6.4u
let x_target = x_start + 0.632 * (x_reset - x_start)
meas tran x_tau when v(xp)=$&x_target rise=1 td=5u
let tau_x_ns = (x_tau - 5.002u) * 1e9

meas tran short_diff find x_diff_wave at=9.4u
let short_residue_pct = 100 * short_diff / 0.25
print ratio_r ratio_mismatch_pct s1_ohm tau_x_ns short_residue_pct
.endc
.end
