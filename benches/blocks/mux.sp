mux block testbench
.param vdd=1.2

vsup vdd 0 {vdd}

* mux off: each terminal in turn at 0 V and at vdd, 2 us a step, the others at rest
voutp outp 0 pwl(0u 0.6 0.05u 0 2u 0 2.05u {vdd} 4u {vdd} 4.05u 0.6)
voutn outn 0 pwl(0u 0.6 4u 0.6 4.05u 0 6u 0 6.05u {vdd} 8u {vdd} 8.05u 0.6)
vvgp vgp 0 pwl(0u 0.15 8u 0.15 8.05u 0 10u 0 10.05u {vdd} 12u {vdd} 12.05u 0.15)
vvgn vgn 0 pwl(0u 0.15 12u 0.15 12.05u 0 14u 0 14.05u {vdd} 16u {vdd} 16.05u 0.15)
vatest atest 0 pwl(0u 0.6 16u 0.6 16.05u 0 18u 0 18.05u {vdd} 20u {vdd} 20.05u 0.6 22u 0.6 22.05u 0.59 24u 0.59 24.05u 0.16)

* on-resistance: outp at 22 us, vgp with ph1e high at 24 us, vgp with ph1e low at 26 us
ven mux_en 0 pwl(0 0 22u 0 22.05u {vdd})
vsel0 mux_sel0 0 0
vsel1 mux_sel1 0 pwl(0 0 24u 0 24.05u {vdd})
vph1e ph1e 0 pwl(0 0 24u 0 24.05u {vdd} 26u {vdd} 26.05u 0)

xdut vdd 0 outp outn vgp vgn atest mux_en mux_sel0 mux_sel1 ph1e mux

.save i(voutp) i(voutn) i(vvgp) i(vvgn) i(vatest)
.tran 5n 28u

.meas tran i_outp_0 avg i(voutp) from=1.5u to=2u
.meas tran i_outp_vdd avg i(voutp) from=3.5u to=4u
.meas tran i_outn_0 avg i(voutn) from=5.5u to=6u
.meas tran i_outn_vdd avg i(voutn) from=7.5u to=8u
.meas tran i_vgp_0 avg i(vvgp) from=9.5u to=10u
.meas tran i_vgp_vdd avg i(vvgp) from=11.5u to=12u
.meas tran i_vgn_0 avg i(vvgn) from=13.5u to=14u
.meas tran i_vgn_vdd avg i(vvgn) from=15.5u to=16u
.meas tran i_atest_0 avg i(vatest) from=17.5u to=18u
.meas tran i_atest_vdd avg i(vatest) from=19.5u to=20u
.meas tran i_leak_na param='1e9*max(max(max(max(max(max(max(max(max(abs(i_outp_0), abs(i_outp_vdd)), abs(i_outn_0)), abs(i_outn_vdd)), abs(i_vgp_0)), abs(i_vgp_vdd)), abs(i_vgn_0)), abs(i_vgn_vdd)), abs(i_atest_0)), abs(i_atest_vdd))'
.meas tran i_leak_vg_pa param='1e12*max(max(max(abs(i_vgp_0), abs(i_vgp_vdd)), abs(i_vgn_0)), abs(i_vgn_vdd))'

.meas tran i_on avg i(vatest) from=23.5u to=24u
.meas tran r_on_kohm param='0.01/i_on/1k'
.meas tran i_on_vg avg i(vatest) from=25.5u to=26u
.meas tran r_on_vg_kohm param='-0.01/i_on_vg/1k'
.meas tran i_interlock avg i(vatest) from=27.5u to=28u
.meas tran interlock_ok param='abs(i_interlock) < 1n'
.end
