kakvec_cmfb transfer from cm to the output diode current

.include ../ip/kakvec_cmfb.spice
.include ../ip/kakvec_bias.spice

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
vamp vamp vdda 0
ibias 0 ibias 5u
xbias vdda 0 ibias ota_l ota_r core_n core_p cmfb kakvec_bias

* CMFB AND ITS LOAD
* Both M4b copies in the core hang on vcmfb, drains near their working level.
vcm cm 0 {vdd/2}
xcmfb vamp 0 cm vcmfb cmfb kakvec_cmfb
vm4b m4b 0 0.4
xm4bl m4b vcmfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4br m4b vcmfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save all @m.xcmfb.xmd.msky130_fd_pr__nfet_01v8[id]
op
let half = v(vdda) / 2
let supply = v(vdda)
set half = "$&half"
set supply = "$&supply"
let idiode_ua = @m.xcmfb.xmd.msky130_fd_pr__nfet_01v8[id] * 1e6
let vcmfb_v = v(vcmfb)
let idd_ua = -i(vamp) * 1e6
print idiode_ua vcmfb_v idd_ua

dc vcm 0 $supply 0.002
let idio = @m.xcmfb.xmd.msky130_fd_pr__nfet_01v8[id]
let gmc = deriv(idio)
meas dc gm_half find gmc at=$half
let gm_us = gm_half * 1e6
print gm_us

* Working range: where the transconductance stays above half its value at vdd/2.
let half_gm = gm_half / 2
set half_gm = "$&half_gm"
meas dc cm_lo_v when gmc=$half_gm rise=1
meas dc cm_hi_v when gmc=$half_gm fall=last
let cm_range_mv = (cm_hi_v - cm_lo_v) * 1000
meas dc cm_at_3u75_v when idio=3.75e-6 rise=1
let balance_offset_mv = (cm_at_3u75_v - $half) * 1000
meas dc imax max idio
let idiode_max_ua = imax * 1e6
print cm_range_mv balance_offset_mv idiode_max_ua

* Steering range: cm span that moves the diode current from 10 % to 90 % of its maximum.
let i10 = 0.1 * imax
let i90 = 0.9 * imax
set i10 = "$&i10"
set i90 = "$&i90"
meas dc cm10_v when idio=$i10 rise=1
meas dc cm90_v when idio=$i90 rise=1
let steer_mv = (cm90_v - cm10_v) * 1000
print steer_mv
.endc

.end
