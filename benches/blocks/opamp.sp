opamp block testbench: loop gain in amplify and reset, common-mode gain, supply current

* Loop gain is found by Tian's double-injection method (one run with a series
* voltage at the loop break, one with a shunt current), injected with opposite
* signs on the two sides so that only the differential loop is excited.
* The amplify network has only capacitors on the virtual grounds, so each
* capacitor gets a huge parallel resistor scaled as 1/C. The divider ratio then
* equals the capacitive one at every frequency and the DC levels are defined.

.param cf = 0.75p
.param cin = 3p
.param tau = 10m
.param vref = {(0.2 - 0.2*0.6)/0.8}

* supplies and bias
vsupply vdd 0 {vdd}
vamplify vdd vdd_amplify 0
vreset vdd vdd_reset 0
vhigh high 0 {vdd}
ibias pbias 0 1u
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* amplify: Cf to the virtual ground, C1 + C2 to ac ground, 2 pF load
xamplify vdd_amplify 0 gap gan oap oan tail_amplify cmfb_amplify pbias 0 high opamp
xloadap oap 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xloadan oan 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
cfp oap fap {cf}
cfn oan fan {cf}
rfp oap fap {tau/cf}
rfn oan fan {tau/cf}
cinp fap refa {cin}
cinn fan refa {cin}
rinp fap refa {tau/cin}
rinn fan refa {tau/cin}
vrefa refa 0 {vref}
vinjectap gap fap dc 0 ac 1
vinjectan gan fan dc 0 ac -1
iinjectap 0 fap dc 0 ac 0
iinjectan 0 fan dc 0 ac 0

* reset: unity gain, 2 pF load, 3.75 pF on the virtual ground
xreset vdd_reset 0 grp grn orp orn tail_reset cmfb_reset pbias high 0 opamp
xloadrp orp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
xloadrn orn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
cvgp grp 0 3.75p
cvgn grn 0 3.75p
vinjectrp grp orp dc 0 ac 1
vinjectrn grn orn dc 0 ac -1
iinjectrp 0 orp dc 0 ac 0
iinjectrn 0 orn dc 0 ac 0

* Ideal common-mode loops, a bench fixture only. They hold the output common
* mode at DC through a huge inductor and are open in AC. The source behind the
* huge capacitor drives cmfb for the common-mode gain.
bcma cma 0 v = v(pbias) + 10*((v(oap) + v(oan))/2 - 0.6)
lcma cma cmfb_amplify 1e6
ccma cmfb_amplify cmac 1
vcma cmac 0 dc 0 ac 0
bcmr cmr 0 v = v(pbias) + 10*((v(orp) + v(orn))/2 - 0.2)
lcmr cmr cmfb_reset 1e6
ccmr cmfb_reset 0 1

.control
save v(gap) v(fap) v(oap) v(oan) v(grp) v(orp) v(cmfb_amplify) i(vinjectap) i(vinjectrp)
save v(tail_reset) v(xreset.firstp) i(vamplify)

op
let pair_vsd_mv = 1000*(v(tail_reset) - v(xreset.firstp))
print pair_vsd_mv

* voltage injection
ac dec 20 1 1g

* current injection
alter vinjectap acmag=0
alter vinjectan acmag=0
alter iinjectap acmag=1
alter iinjectan acmag=-1
alter vinjectrp acmag=0
alter vinjectrn acmag=0
alter iinjectrp acmag=1
alter iinjectrn acmag=-1
ac dec 20 1 1g

* cmfb drive
alter iinjectap acmag=0
alter iinjectan acmag=0
alter iinjectrp acmag=0
alter iinjectrn acmag=0
alter vcma acmag=1
ac dec 20 1 1g

* loop gains
setplot ac2
let voltage_amplify = -ac1.v(fap)/ac1.v(gap)
let current_amplify = (1 + i(vinjectap))/(-i(vinjectap))
let loop_amplify = (voltage_amplify*current_amplify - 1)/(voltage_amplify + current_amplify + 2)
let voltage_reset = -ac1.v(orp)/ac1.v(grp)
let current_reset = (1 + i(vinjectrp))/(-i(vinjectrp))
let loop_reset = (voltage_reset*current_reset - 1)/(voltage_reset + current_reset + 2)
let mag_amplify = db(loop_amplify)
let mag_reset = db(loop_reset)
let margin_amplify = 180 + 180/pi*cph(loop_amplify)
let margin_reset = 180 + 180/pi*cph(loop_reset)
let frequency_mhz = real(frequency)/1e6
let open_loop_db = db(ac1.v(oap)/ac1.v(gap))
meas ac dc_gain_db find open_loop_db at=1
meas ac ugf_amplify_mhz find frequency_mhz when mag_amplify=0
meas ac pm_amplify_deg find margin_amplify when mag_amplify=0
meas ac pm_reset_deg find margin_reset when mag_reset=0

* second-stage common-mode gain
setplot ac3
let output_cm_db = db((v(oap) + v(oan))/2/v(cmfb_amplify))
meas ac cm_gain_db find output_cm_db at=1

* supply current of the amplify copy, from a transient
tran 10n 1u
let supply_ua = 1e6*i(vamplify)
meas tran idd_ua avg supply_ua from=0.5u to=1u
.endc

.end
