kakvec_core CCII pair at gain 40, code 16: DC gain in both chop states and supply current

.include ../ip/kakvec_core.spice
.include ../ip/kakvec_comp.spice
.include ../ip/kakvec_ota.spice
.include ../ip/kakvec_cmfb.spice

* The default sparse solver and a tight reltol are needed here. KLU returned NaN at
* ff_hot, and at the default reltol the Z nodes settled up to 1 mV apart.
.option rshunt=1e12 reltol=1e-5 itl1=500

* SUPPLY
vdd vdda 0 {vdd}
vcore vdda vcore 0

* BIAS CURRENTS
ibn vdda ibn 5u
ibp ibp 0 5u
iotal iotal 0 5u
iotar iotar 0 5u
icmfb vdda icmfb 5u

* INPUT
* The differential source is split evenly around vdd/2 and reaches the OTAs through 1 kOhm a side.
vcm cmin 0 {vdd/2}
vid vid 0 0
ep inp cmin vid 0 0.5
en inn cmin vid 0 -0.5
rsp inp yl 1k
rsn inn yr 1k

* CCII PAIR
xotal vdda 0 yl sl gl iotal kakvec_ota
xotar vdda 0 yr sr gr iotar kakvec_ota
xcore vcore 0 gl gr g2l g2r xl xr r1mid sl sr outp outn cm vcmfb ibn ibp c1 c1b c2 c2b gsel1 gsel12 gsel20 gsel40
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15
+ tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31
+ kakvec_core
xcmfb vdda 0 cm vcmfb icmfb kakvec_cmfb
xcomp vcore 0 xl xr gl gr g2l g2r r1mid gsel1 gsel12 kakvec_comp

* LOADS
clp outp 0 1p
cln outn 0 1p

* CHOP STATE, STRAIGHT FIRST
vc1 c1 0 {vdd}
vc1b c1b 0 0
vc2 c2 0 0
vc2b c2b 0 {vdd}

* GAIN 40, CODE 16
vg1 gsel1 0 0
vg12 gsel12 0 0
vg20 gsel20 0 0
vg40 gsel40 0 {vdd}
vt0 tsel0 0 0
vt1 tsel1 0 0
vt2 tsel2 0 0
vt3 tsel3 0 0
vt4 tsel4 0 0
vt5 tsel5 0 0
vt6 tsel6 0 0
vt7 tsel7 0 0
vt8 tsel8 0 0
vt9 tsel9 0 0
vt10 tsel10 0 0
vt11 tsel11 0 0
vt12 tsel12 0 0
vt13 tsel13 0 0
vt14 tsel14 0 0
vt15 tsel15 0 0
vt16 tsel16 0 {vdd}
vt17 tsel17 0 0
vt18 tsel18 0 0
vt19 tsel19 0 0
vt20 tsel20 0 0
vt21 tsel21 0 0
vt22 tsel22 0 0
vt23 tsel23 0 0
vt24 tsel24 0 0
vt25 tsel25 0 0
vt26 tsel26 0 0
vt27 tsel27 0 0
vt28 tsel28 0 0
vt29 tsel29 0 0
vt30 tsel30 0 0
vt31 tsel31 0 0

.control
set num_threads=1
save v(outp) v(outn) v(cm) v(vdda) i(vdd) i(vcore)

* STRAIGHT
dc vid -1m 1m 1m
let vo = v(outp) - v(outn)
let gain_straight = (vo[2] - vo[0])/2m
let cm_straight = v(cm)[1]
let idd_core_ua = i(vcore)[1]*1e6
let idd_pair_ua = -i(vdd)[1]*1e6
let supply = v(vdda)[1]
print gain_straight cm_straight idd_core_ua idd_pair_ua

* CROSSED
alter vc1 dc=0
alter vc1b dc=$&supply
alter vc2 dc=$&supply
alter vc2b dc=0
dc vid -1m 1m 1m
let vo = v(outp) - v(outn)
let gain_crossed = (vo[2] - vo[0])/2m
let gain_chopped = (dc1.gain_straight - gain_crossed)/2
print gain_crossed gain_chopped
.endc
.end
