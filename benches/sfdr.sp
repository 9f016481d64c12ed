* sfdr: 64-point coherent record at 7/64 of the sample rate, 0.9 Vpp differential output

.include $ROOT/cells/stage.spice
.include $ROOT/benches/harness.spice

.param vicm = 0.6
.param fin = {7/64*200k}
* 0.45 Vpp differential at the input pins for 0.9 Vpp at the output
.param amp = 0.1125

vsupply vdd 0 pwl(0 0 5u {vdd})
vpre pre 0 pwl(0 0 5u {vdd} 15u {vdd} 15.002u 0)
vclk clk 0 pulse(0 {vdd} 7.5u 2n 2n {2.5u - 2n} 5u)

vsigp sigp 0 sin({vicm} {amp} {fin})
vsign sign 0 sin({vicm} {-amp} {fin})
vvcm vcmsrc 0 {vicm}

xh vdd 0 sigp sign vcmsrc clk 0 0 pre 0 0 0 0 outp outn atest inp inn harness

.save v(outp) v(outn) v(clk)

.control
tran 2n 355.2u 35u 10n
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat v(clk) v(outp) v(outn)
.endc

.end
