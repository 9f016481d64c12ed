* step: full-scale steps of both signs, two of them in stretched amplify phases, and small signals

.include $ROOT/cells/stage.spice
.include $ROOT/benches/harness.spice

.param vicm = 0.6
.param fs = 0.25

* Supply ramp and power-up precharge
vsupply vdd 0 pwl(0 0 5u {vdd})
vpre pre 0 pwl(0 0 5u {vdd} 15u {vdd} 15.002u 0)

* Clock, 5 us period; the amplify phases from 67.5 us and 80 us last 10 us so the
* settling reference is the same step with the output at rest
vclk clk 0 pwl(0 0 7.5u 0 7.502u {vdd} 10u {vdd} 10.002u 0 12.5u 0 12.502u {vdd}
+ 15u {vdd} 15.002u 0 17.5u 0 17.502u {vdd} 20u {vdd} 20.002u 0 22.5u 0 22.502u {vdd}
+ 25u {vdd} 25.002u 0 27.5u 0 27.502u {vdd} 30u {vdd} 30.002u 0 32.5u 0 32.502u {vdd}
+ 35u {vdd} 35.002u 0 37.5u 0 37.502u {vdd} 40u {vdd} 40.002u 0 42.5u 0 42.502u {vdd}
+ 45u {vdd} 45.002u 0 47.5u 0 47.502u {vdd} 50u {vdd} 50.002u 0 52.5u 0 52.502u {vdd}
+ 55u {vdd} 55.002u 0 57.5u 0 57.502u {vdd} 60u {vdd} 60.002u 0 62.5u 0 62.502u {vdd}
+ 65u {vdd} 65.002u 0 67.5u 0 67.502u {vdd} 77.5u {vdd} 77.502u 0 80u 0 80.002u {vdd}
+ 90u {vdd} 90.002u 0)

* Plus and minus full scale, then zero and a tenth of full scale for the output common
* mode of small signals, then full scale again; the input changes at the start of reset so
* that it is steady when ph1e samples it, some tens of ns after the clock edge
vsigp sigp 0 pwl(0 {vicm} 35u {vicm} 35.002u {vicm + fs/2}
+ 40u {vicm + fs/2} 40.002u {vicm - fs/2} 45u {vicm - fs/2} 45.002u {vicm}
+ 50u {vicm} 50.002u {vicm + fs/20} 55u {vicm + fs/20} 55.002u {vicm + fs/2}
+ 60u {vicm + fs/2} 60.002u {vicm - fs/2} 65u {vicm - fs/2} 65.002u {vicm + fs/2}
+ 77.5u {vicm + fs/2} 77.502u {vicm - fs/2})
vsign sign 0 pwl(0 {vicm} 35u {vicm} 35.002u {vicm - fs/2}
+ 40u {vicm - fs/2} 40.002u {vicm + fs/2} 45u {vicm + fs/2} 45.002u {vicm}
+ 50u {vicm} 50.002u {vicm - fs/20} 55u {vicm - fs/20} 55.002u {vicm - fs/2}
+ 60u {vicm - fs/2} 60.002u {vicm + fs/2} 65u {vicm + fs/2} 65.002u {vicm - fs/2}
+ 77.5u {vicm - fs/2} 77.502u {vicm + fs/2})
vvcm vcmsrc 0 {vicm}

xh vdd 0 sigp sign vcmsrc clk 0 0 pre 0 0 0 0 outp outn atest inp inn harness

.save v(outp) v(outn) v(inp) v(inn) v(clk) i(vsupply)

.control
* Steps of up to 20 ns. Against 10 ns steps the figures moved by 0.0002% of gain, 3 ns of
* settling and 0.08 mV of common mode at tt on the extracted core, at about half the run time.
tran 2n 90.2u 30u 20n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(clk) v(outp) v(outn) v(inp) v(inn) i(vsupply)
.endc

.end
