Integrator loop gain by Middlebrook double injection, and OTA open-loop gain
.include cells/integrator_ota.spice

* SUPPLY
vdd vdd 0 {vdd}

* INTEGRATOR LOOP
ibias ibias 0 dc 2u
rbias ibias 0 50meg
xcbias ibias 0 cparasitic c=100f
vbg bg 0 dc 1.2
rbg bg inp 2k
xcbg inp 0 cparasitic c=0.5p

xcs vg bs cap_cmim w=81.6u l=81.6u
rsws bs 0 1k
xco1 vg bo1 cap_cmim w=23.05u l=23.05u
rswo1 bo1 0 1k
xco2 vg bo2 cap_cmim w=23.05u l=23.05u
rswo2 bo2 0 1k
xcdrain vg 0 cparasitic c=50f

xota inp vg oa ibias vdd 0 integrator_ota
vprobe oa vint dc 0 ac 1
iprobe 0 vint dc 0 ac 0
xcint vg vint cap_cmim w=81.6u l=81.6u
xcmp vint 0 cparasitic c=30f

* The inductor gives the integrator a DC operating point (VINT at VBG) and is open from 1 Hz up.
lfb vint vg 1e12

* OPEN-LOOP GAIN AT THREE OUTPUT LEVELS
* Each copy is a follower at DC through an inductor, offset by vlevel so that OUT sits at 0.6, 1.3
* and 2.0 V. Its gain is read at 1 Hz as OUT over the differential input.
.subckt gain_probe out inn vdd level=0
ibias ibias 0 dc 2u
rbias ibias 0 50meg
xcbias ibias 0 cparasitic c=100f
vbg bg 0 dc 1.2 ac 1
rbg bg inp 2k
xcbg inp 0 cparasitic c=0.5p
xota inp inn out ibias vdd 0 integrator_ota
xcmp out 0 cparasitic c=30f
vlevel out fb dc {level}
lfb fb inn 1e12
cinn inn 0 10p
.ends gain_probe

* The same follower with its output shorted at AC through a large capacitor, for the transconductance
.subckt gm_probe out inn vdd
ibias ibias 0 dc 2u
rbias ibias 0 50meg
xcbias ibias 0 cparasitic c=100f
vbg bg 0 dc 1.2 ac 1
rbg bg inp 2k
xcbg inp 0 cparasitic c=0.5p
xota inp inn out ibias vdd 0 integrator_ota
vshort out short dc 0
cshort short 0 1
lfb out inn 1e12
cinn inn 0 10p
.ends gm_probe

xlow out_low inn_low vdd gain_probe level=-0.6
xmid out_mid inn_mid vdd gain_probe level=0.1
xhigh out_high inn_high vdd gain_probe level=0.8
xgm out_gm inn_gm vdd gm_probe

.control
save oa vint vprobe#branch out_low inn_low xlow.inp out_mid inn_mid xmid.inp out_high inn_high xhigh.inp
+ inn_gm xgm.inp v.xgm.vshort#branch
op
print v(vint) v(out_low) v(out_mid) v(out_high)

* voltage injection
ac dec 20 1 1g
let tv = -v(oa)/v(vint)
let gain_low = db(v(out_low)/(v(xlow.inp)-v(inn_low)))
let gain_mid = db(v(out_mid)/(v(xmid.inp)-v(inn_mid)))
let gain_high = db(v(out_high)/(v(xhigh.inp)-v(inn_high)))
meas ac a0_low_db find gain_low at=1
meas ac a0_mid_db find gain_mid at=1
meas ac a0_high_db find gain_high at=1
let gm = abs(i(v.xgm.vshort)/(v(xgm.inp)-v(inn_gm)))
meas ac gm_pair find gm at=1

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let ti = -i(vprobe)/(1 + i(vprobe))
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1

let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let a0_db = min(min(ac1.a0_low_db, ac1.a0_mid_db), ac1.a0_high_db)
print pm_deg ugf_mhz
let gm_us = 1e6*ac1.gm_pair
print ac1.a0_low_db ac1.a0_mid_db ac1.a0_high_db
print a0_db gm_us
.endc

.end
