bias block testbench
.param vdd=1.2

* supply ramp, 0 to vdd in 5 us
vsup vdd 0 pwl(0 0 5u {vdd})
xdut vdd 0 pbias nbias bias

* loads on a supply of their own, so idd is the bias alone
vload vload 0 pwl(0 0 5u {vdd})
vdrain_p drain_p 0 0.5
vdrain_n drain_n 0 0.5
vdrain_g drain_g 0 0.5
xmirror drain_p pbias vload vload sky130_fd_pr__pfet_01v8_lvt W=4 L=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xnmirror drain_n nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* gates of the opamp and CMFB sources, and switch parasitics
xgates drain_g pbias vload vload sky130_fd_pr__pfet_01v8_lvt W=4 L=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 m=19
xwire pbias vload sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

.save v(pbias) v(nbias) v(xdut.kick) i(vdrain_p) i(vdrain_n) i(vsup)

.control
tran 10n 40u

* t_startup_us: time after the end of the ramp (5 us) from which the current of
* the W = 4 L = 3 mirror device stays within 1% of its value at 40 us
meas tran ip_final avg i(vdrain_p) from=38u to=40u
meas tran in_final avg i(vdrain_n) from=38u to=40u
meas tran isup avg i(vsup) from=38u to=40u
let deviation = abs(i(vdrain_p) / ip_final - 1)
meas tran t_last when deviation=0.01 cross=last
let t_startup_us = (t_last - 5u) * 1e6
let i_unit_ua = ip_final * 1e6
let i_nunit_ua = -in_final * 1e6
let idd_ua = -isup * 1e6
meas tran pbias_v find v(pbias) at=40u
meas tran nbias_v find v(nbias) at=40u
print t_startup_us i_unit_ua i_nunit_ua idd_ua
meas tran kick_v find v(xdut.kick) at=40u
.endc
.end
