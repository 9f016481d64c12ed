* hold: stage held in reset for 60 us, virtual ground read through the test mux

.include $ROOT/cells/stage.spice
.include $ROOT/benches/harness.spice

.param vicm = 0.6

vsupply vdd 0 pwl(0 0 5u {vdd})
vpre pre 0 pwl(0 0 5u {vdd} 15u {vdd} 15.002u 0)
vclk clk 0 pulse(0 {vdd} 7.5u 2n 2n {2.5u - 2n} 5u)
vsigp sigp 0 {vicm + 0.125}
vsign sign 0 {vicm - 0.125}
vvcm vcmsrc 0 {vicm}

* Held reset from 30 us to 90 us; the mux reads vgp from 40 us
vhold hold 0 pwl(0 0 30u 0 30.002u {vdd} 90u {vdd} 90.002u 0)
ven en 0 pwl(0 0 40u 0 40.002u {vdd})
vsel1 sel1 0 pwl(0 0 40u 0 40.002u {vdd})

xh vdd 0 sigp sign vcmsrc clk hold 0 pre 0 en 0 sel1 outp outn atest inp inn harness

.save v(xh.xstage.vgp) v(xh.xstage.vgn) v(xh.xstage.vg_ref) v(atest) v(outp) v(outn)

.control
tran 5n 100u 0 20n
let vod = v(outp) - v(outn)
let vgcm = (v(xh.xstage.vgp) + v(xh.xstage.vgn))/2

* Virtual ground after the long hold
meas tran vg_end find vgcm at=89.9u
meas tran vgref_end find v(xh.xstage.vg_ref) at=89.9u
let hold_vg_error_mv = 1000*abs(vg_end - vgref_end)
print hold_vg_error_mv

* What the tester reads against the node itself
meas tran atest_end find v(atest) at=89.9u
meas tran vgp_end find v(xh.xstage.vgp) at=89.9u
let hold_atest_error_mv = 1000*abs(atest_end - vgp_end)
print hold_atest_error_mv

* First sample after the hold, full scale plus
meas tran vod_first find vod at=94.99u
let first_error_pct = 100*abs(vod_first - 0.5)/1.0
print first_error_pct
.endc

.end
