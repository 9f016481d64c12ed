* muxread: stage held in amplify while the tester reads outp, then selects vgp

.include $ROOT/cells/stage.spice
.include $ROOT/benches/harness.spice

.param vicm = 0.6

vsupply vdd 0 pwl(0 0 5u {vdd})
vpre pre 0 pwl(0 0 5u {vdd} 15u {vdd} 15.002u 0)
vclk clk 0 pulse(0 {vdd} 7.5u 2n 2n {2.5u - 2n} 5u)
vsigp sigp 0 {vicm + 0.125}
vsign sign 0 {vicm - 0.125}
vvcm vcmsrc 0 {vicm}

* Held amplify from 33 us; outp on atest from 35 us, vgp selected from 45 us to 55 us
vhold hold 0 pwl(0 0 33u 0 33.002u {vdd})
ven en 0 pwl(0 0 35u 0 35.002u {vdd})
vsel1 sel1 0 pwl(0 0 45u 0 45.002u {vdd} 55u {vdd} 55.002u 0)

xh vdd 0 sigp sign vcmsrc clk 0 hold pre 0 en 0 sel1 outp outn atest inp inn harness

.save v(outp) v(outn) v(atest)

.control
tran 5n 65u 0 20n
let vod = v(outp) - v(outn)

* Output before and after the attempted virtual-ground read
meas tran vod_before find vod at=44.9u
meas tran vod_after find vod at=64.9u
let vod_shift_mv = 1000*abs(vod_after - vod_before)
print vod_shift_mv
meas tran atest_out find v(atest) at=64.9u
meas tran outp_end find v(outp) at=64.9u
let read_error_mv = 1000*abs(atest_out - outp_end)
print read_error_mv
.endc

.end
