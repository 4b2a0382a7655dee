kakvec_ota open-loop gain over the input range, bandwidth, gm, output-stage margin and noise

.include ../ip/kakvec_ota.spice
.include ../ip/kakvec_bias.spice

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
vamp vamp vdda 0
ibias 0 ibias 5u
xbias vdda 0 ibias ota_l ota_r core_n core_p cmfb kakvec_bias
xcoren core_n core_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmfb cmfb cmfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcorep core_p core_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M1 GATE LEVEL
* M1 runs near 0.3 V of overdrive, so the output is held at vdd - |vth| - 0.3 V
* with vth read from a pfet_01v8_lvt at |vgs| = |vds| = 0.6 V.
vgth gth 0 {vdd-0.6}
xvth gth gth vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OPEN-LOOP AMPLIFIER
vcm cm 0 {vdd/2}
vinp inp cm dc 0 ac 1
vinm inm cm dc 0
xamp vamp 0 inm inp out ota_l kakvec_ota

* LOAD
* Two M1/M2 gates with their drains on the low-impedance cascode sources,
* plus wiring and compensation.
vdrain drain 0 {vdd-0.5}
xm1 drain out vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 drain out vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cload out 0 0.5p

* GM SWEEP COPY
* Output held at the M1 gate level, common mode swept from 0.5 V to vdd - 0.5 V.
vgcm gcm 0 {vdd/2}
vgp gp gcm dc 0 ac 0.5
vgm gm gcm dc 0 ac -0.5
vlevel glevel 0 {vdd/2}
xgm vdda 0 gm gp glevel ota_r kakvec_ota

.control
set num_threads=1
op
let level = v(vdda) - abs(@m.xvth.msky130_fd_pr__pfet_01v8_lvt[vth]) - 0.3
let supply = v(vdda)
set level = "$&level"
set supply = "$&supply"
print level

* OUTPUT RANGE
dc vinm -0.05 0.05 0.0005
meas dc out_min_v min v(out)
meas dc out_max_v max v(out)
let out_lo_margin_mv = ($level - out_min_v) * 1000
let out_hi_margin_mv = (out_max_v - $level) * 1000
print out_lo_margin_mv out_hi_margin_mv

* INPUT OFFSET THAT PUTS THE OUTPUT AT THE LEVEL
let off = v(inm) - v(cm)
meas dc x1 find off when v(out)=$level
let lo = x1 - 0.0005
let hi = x1 + 0.0005
dc vinm $&lo $&hi 0.000002
let off = v(inm) - v(cm)
meas dc x2 find off when v(out)=$level
let lo = x2 - 0.00001
let hi = x2 + 0.00001
dc vinm $&lo $&hi 0.0000001
let off = v(inm) - v(cm)
meas dc x3 find off when v(out)=$level
let lo = x3 - 0.0000002
let hi = x3 + 0.0000002
dc vinm $&lo $&hi 0.000000002
let off = v(inm) - v(cm)
meas dc x4 find off when v(out)=$level
alter vinm dc = $&x4
op
let out_v = v(out)
let level_miss_mv = 1000 * abs(out_v - $level)
let idd_ua = -i(vamp) * 1e6
print out_v level_miss_mv idd_ua

* OUTPUT-STAGE SATURATION
* Least vds - vdsat of the four output-branch devices with the output at the level.
let pc_vds = @m.xamp.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]
let pc_sat = @m.xamp.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let ps_vds = @m.xamp.xmps2.msky130_fd_pr__pfet_01v8[vds]
let ps_sat = @m.xamp.xmps2.msky130_fd_pr__pfet_01v8[vdsat]
let nc_vds = @m.xamp.xmnc2.msky130_fd_pr__nfet_01v8[vds]
let nc_sat = @m.xamp.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
let nm_vds = @m.xamp.xmm2.msky130_fd_pr__nfet_01v8_lvt[vds]
let nm_sat = @m.xamp.xmm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat = vector(4)
let sat[0] = abs(pc_vds) - abs(pc_sat)
let sat[1] = abs(ps_vds) - abs(ps_sat)
let sat[2] = nc_vds - nc_sat
let sat[3] = nm_vds - nm_sat
let sat_margin_mv = 1e3 * vecmin(sat)
print sat_margin_mv

* GAIN AND BANDWIDTH
ac dec 20 1 1e9
let gain = db(v(out))
let phase = 180 * cph(v(out)) / pi
meas ac a0_db find gain at=1
meas ac ugf when gain=0
meas ac phase_ugf find phase when gain=0
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg

* NOISE
noise v(out) vinp dec 10 100 1e6
setplot previous
let f10k = frequency[20]
let vn_10k_nv = inoise_spectrum[20] * 1e9
let vn_1m_nv = inoise_spectrum[40] * 1e9
print f10k vn_10k_nv vn_1m_nv

* INPUT-RANGE GM
alter vlevel dc = $level
setplot const
let steps = 21
let gmv = vector(steps)
let cmv = vector(steps)
let ipv = vector(steps)
let inv = vector(steps)
let k = 0
while k < steps
  setplot const
  let vc = 0.5 + k * ($supply - 1) / (steps - 1)
  let cmv[k] = vc
  alter vgcm dc = $&vc
  op
  let ipv[k] = @m.xgm.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
  let inv[k] = @m.xgm.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
  ac lin 1 1k 1k
  let gmv[k] = abs(i(vlevel))
  setplot const
  let k = k + 1
end
let gm_min_us = vecmin(gmv) * 1e6
let gm_max_us = vecmax(gmv) * 1e6
let gm_spread_pct = 100 * (gm_max_us - gm_min_us) / gm_min_us
print gm_min_us gm_max_us gm_spread_pct

* Both pairs count as on where each carries at least 10 % of the pair current.
let both = (ipv ge 0.1 * (ipv + inv)) * (inv ge 0.1 * (ipv + inv))
let overlap_lo_v = vecmin(cmv * both + 10 * (1 - both))
let overlap_hi_v = vecmax(cmv * both)
let overlap_mv = (overlap_hi_v - overlap_lo_v) * 1000
print overlap_lo_v overlap_hi_v overlap_mv

* SWITCH WINDOW
* The n tail's margin with the input at the switch reference, and the share of the tail
* that the p pair keeps at the trim's common mode of 0.9 V.
setplot const
alter vgcm dc = 0.9
op
let vref_v = v(xgm.vref)
let p_share_0v9_pct = 100 * abs(@m.xgm.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]) / (abs(@m.xgm.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]) + @m.xgm.xmn1.msky130_fd_pr__nfet_01v8_lvt[id])
print vref_v p_share_0v9_pct
let switchpoint = vref_v
alter vgcm dc = $&switchpoint
op
let ntail_margin_mv = 1000 * (@m.xgm.xmnt.msky130_fd_pr__nfet_01v8[vds] - @m.xgm.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
print ntail_margin_mv

* GAIN AT THE ENDS OF THE INPUT RANGE
* The same four-step offset search as at vdd/2, then the gain at 1 Hz and the
* output-stage margin. A search that misses the level, or whose meas kept the value of
* the other end, leaves a gain of 0 dB and a margin of -1000 mV.
setplot const
let ends = vector(2)
let ends[0] = 0.5
let ends[1] = $supply - 0.5
let a0_end = vector(2)
let sat_end = vector(2)
let hit = vector(2)
let j = 0
while j < 2
  setplot const
  let vc = ends[j]
  alter vcm dc = $&vc
  alter vinm dc = 0
  dc vinm -0.05 0.05 0.0005
  let off = v(inm) - v(cm)
  meas dc y1 find off when v(out)=$level
  let lo = y1 - 0.0005
  let hi = y1 + 0.0005
  dc vinm $&lo $&hi 0.000002
  let off = v(inm) - v(cm)
  meas dc y2 find off when v(out)=$level
  let lo = y2 - 0.00001
  let hi = y2 + 0.00001
  dc vinm $&lo $&hi 0.0000001
  let off = v(inm) - v(cm)
  meas dc y3 find off when v(out)=$level
  let lo = y3 - 0.0000002
  let hi = y3 + 0.0000002
  dc vinm $&lo $&hi 0.000000002
  let off = v(inm) - v(cm)
  meas dc y4 find off when v(out)=$level
  alter vinm dc = $&y4
  op
  let pc_vds = @m.xamp.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]
  let pc_sat = @m.xamp.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let ps_vds = @m.xamp.xmps2.msky130_fd_pr__pfet_01v8[vds]
  let ps_sat = @m.xamp.xmps2.msky130_fd_pr__pfet_01v8[vdsat]
  let nc_vds = @m.xamp.xmnc2.msky130_fd_pr__nfet_01v8[vds]
  let nc_sat = @m.xamp.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
  let nm_vds = @m.xamp.xmm2.msky130_fd_pr__nfet_01v8_lvt[vds]
  let nm_sat = @m.xamp.xmm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let sat = vector(4)
  let sat[0] = abs(pc_vds) - abs(pc_sat)
  let sat[1] = abs(ps_vds) - abs(ps_sat)
  let sat[2] = nc_vds - nc_sat
  let sat[3] = nm_vds - nm_sat
  let hit[j] = abs(v(out) - $level) lt 0.001
  let sat_end[j] = hit[j] * 1e3 * vecmin(sat) - (1 - hit[j]) * 1000
  ac lin 1 1 1
  let a0_end[j] = hit[j] * db(v(out))
  setplot const
  let j = j + 1
end
let a0_cm_lo_db = a0_end[0]
let a0_cm_hi_db = a0_end[1]
let sat_cm_lo_mv = sat_end[0]
let sat_cm_hi_mv = sat_end[1]
print a0_cm_lo_db a0_cm_hi_db sat_cm_lo_mv sat_cm_hi_mv
.endc

.end
