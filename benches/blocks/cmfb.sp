* cmfb block bench: VG-CMFB and O-CMEC with opamp and sampler, from power-up

.param tper=5u
.param vid=0.25

* supply ramp and bias fixture
vdd vdd 0 pwl(0 0 5u {vdd})
vdd_cmfb vdd_cmfb 0 pwl(0 0 5u {vdd})
ibias pbias 0 1u
xmbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* phases, 2 ns edges, 20 ns non-overlap
vph1 ph1 0 pulse({vdd} 0 2.48u 2n 2n 2.518u {tper})
vph1b ph1b 0 pulse(0 {vdd} 2.48u 2n 2n 2.518u {tper})
vph1e ph1e 0 pulse({vdd} 0 2.47u 2n 2n 2.528u {tper})
vph2 ph2 0 pulse(0 {vdd} 2.502u 2n 2n 2.476u {tper})
vph2b ph2b 0 pulse({vdd} 0 2.502u 2n 2n 2.476u {tper})
vq1 q1 0 pulse({vdd} 0 2.48u 2n 2n 2.518u {tper})
vq1b q1b 0 pulse(0 {vdd} 2.48u 2n 2n 2.518u {tper})
vq2 q2 0 pulse(0 {vdd} 2.502u 2n 2n 2.476u {tper})
vq2b q2b 0 pulse({vdd} 0 2.502u 2n 2n 2.476u {tper})
vprecharge precharge 0 pwl(0 0 5u 0 5.002u {vdd} 15u {vdd} 15.002u 0)

* inputs: zero until 20 us, then alternating full scale, changed at each clk fall
vcm_src vcm_in 0 0.6
rvcm vcm_in vcm 1k
vin_cm in_cm 0 0.6
vdiff diff 0 pwl(0 0 19.99u 0 20u {vid} 24.99u {vid} 25u {-vid} 29.99u {-vid} 30u {vid}
+ 34.99u {vid} 35u {-vid} 39.99u {-vid} 40u {vid} 44.99u {vid} 45u {-vid})
einp src_p in_cm diff 0 0.5
einn src_n in_cm diff 0 -0.5
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k

* divider stand-in, 11 + 5 units of 10 kohm a side, S1 on ph2
xrtp1 inp tp1 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp2 tp1 tp2 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp3 tp2 tp3 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp4 tp3 tp4 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp5 tp4 tp5 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp6 tp5 tp6 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp7 tp6 tp7 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp8 tp7 tp8 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp9 tp8 tp9 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp10 tp9 tp10 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtp11 tp10 xp 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbp1 xp bp1 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbp2 bp1 bp2 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbp3 bp2 bp3 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbp4 bp3 bp4 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbp5 bp4 footp 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xs1p footp ph2 0 0 sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1 m=1
xrtn1 inn tn1 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn2 tn1 tn2 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn3 tn2 tn3 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn4 tn3 tn4 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn5 tn4 tn5 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn6 tn5 tn6 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn7 tn6 tn7 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn8 tn7 tn8 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn9 tn8 tn9 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn10 tn9 tn10 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrtn11 tn10 xn 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbn1 xn bn1 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbn2 bn1 bn2 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbn3 bn2 bn3 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbn4 bn3 bn4 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xrbn5 bn4 footn 0 sky130_fd_pr__res_high_po_0p69 L=20.2 mult=1 m=1
xs1n footn ph2 0 0 sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
+ nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 mult=1 m=1

* core under test
xsampler 0 vgp vgn outp outn xp xn ph1 ph1e ph2 sampler
xopamp vdd 0 vgp vgn outp outn tail cmfb pbias ph1 ph1b opamp
xvgref 0 vcm vg_ref vgref
xcmfb vdd_cmfb 0 tail cmfb outp outn pbias vg_ref precharge ph1 ph1b ph2 ph2b q1 q1b q2 q2b
+ vcm cmfb

* 2 pF load a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* vg error against vg_ref, looked at over the last 0.1 us before ph1e falls
vwindow window 0 pulse(0 1 2.36u 1n 1n 0.1u {tper})
bvgerr vgerr 0 v = abs(0.5 * (v(vgp) + v(vgn)) - v(vg_ref)) * v(window)

.save v(vgp) v(vgn) v(outp) v(outn) v(inp) v(inn) v(vg_ref) v(vgerr) v(cmfb) v(tail) v(pbias) i(vdd) i(vdd_cmfb) i(vcm_src)

.control
tran 5n 50u 0 20n
let vgcm = 0.5 * (v(vgp) + v(vgn))
let vocm = 0.5 * (v(outp) + v(outn))
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)

* vg against vg_ref at the end of each phase, offsets in mV
meas tran vgref_level find v(vg_ref) at=47.44u
meas tran vgcm_reset find vgcm at=47.44u
meas tran vgcm_amplify find vgcm at=49.96u
let vg_reset_mv = 1000 * (vgcm_reset - vgref_level)
let vg_amplify_mv = 1000 * (vgcm_amplify - vgref_level)
echo "vg_reset_mv = $&vg_reset_mv"
echo "vg_amplify_mv = $&vg_amplify_mv"

* output CM at the end of the last two amplify phases (plus, then minus input)
meas tran vocm_plus find vocm at=44.96u
meas tran vocm_minus find vocm at=49.96u
let err_plus = 1000 * (vocm_plus - 0.6)
let err_minus = 1000 * (vocm_minus - 0.6)
let vocm_err_mv = err_plus
if abs(err_minus) > abs(err_plus)
  let vocm_err_mv = err_minus
end
echo "vocm_err_mv = $&vocm_err_mv"

* gain from the input pins, input taken as sampled when ph1e falls
meas tran vod_plus find vod at=44.96u
meas tran vod_minus find vod at=49.96u
meas tran vid_plus find vid at=42.46u
meas tran vid_minus find vid at=47.46u
let gain_error_pct = 100 * ((vod_plus - vod_minus) / (2 * (vid_plus - vid_minus)) - 1)
echo "gain_error_pct = $&gain_error_pct"

* ready: the first good reset comes one period after the last bad window, and counted from
* the end of the 5 us ramp that is the crossing time itself; still bad at the end prints 45 us
meas tran t_last_bad when v(vgerr)=5m cross=last
meas tran vgerr_last max v(vgerr) from=47.3u to=47.5u
let t_ready_us = 1e6 * t_last_bad
if vgerr_last > 5m
  let t_ready_us = 45
end
echo "t_ready_us = $&t_ready_us"

* cmfb cell current, its own supply plus what it takes from vcm
meas tran i_supply avg i(vdd_cmfb) from=40u to=50u
meas tran i_vcm avg i(vcm_src) from=40u to=50u
let idd_cmfb_ua = -1e6 * (i_supply + i_vcm)
echo "idd_cmfb_ua = $&idd_cmfb_ua"
.endc

.end
