* CCII loop gain and phase margin, left side broken at the M1/M2 gates, clocks held straight

.include selects.inc
.param vcm=0.9
.csparam gain={gain}

* SUPPLY, BIAS, SOURCE AND LOADS
vdda vdda 0 {vdd}
iibias vdda ibias 5u
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 1k
rsn sn inn 1k
clp outp 0 1p
cln outn 0 1p
vck ck 0 {vdd}
vckin ckin 0 {vdd}

* BLOCKS AS IN KAKVEC_AMP
xchop vdda 0 inp inn yl yr i1 i1b i2 i2b kakvec_chop
xotal vdda 0 yl sl glo ibl kakvec_ota
xotar vdda 0 yr sr gr ibr kakvec_ota
xcore vdda 0 glc gr sl sr outp outn cm vcmfb ibn ibp c1 c1b c2 c2b gsel1 gsel12 gsel20 gsel40
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31 kakvec_core
xcmfb vdda 0 cm vcmfb ibc kakvec_cmfb
xbias vdda 0 ibias ibl ibr ibn ibp ibc kakvec_bias
xclk vdda 0 ck ckin c1 c1b c2 c2b i1 i1b i2 i2b kakvec_clkdrv

* PROBE
* Voltage and current injection at the OTA output (Middlebrook's double injection), with
* Tv = -v(glo)/v(glc), Ti = i(into OTA)/i(into core) and T = (Tv Ti - 1)/(Tv + Ti + 2).
vprobe glc glo dc 0 ac 1
iprobe 0 glo dc 0 ac 0

.control
set num_threads=1
op
let pc_vds = @m.xotal.xmpc2.msky130_fd_pr__pfet_01v8[vds]
let pc_sat = @m.xotal.xmpc2.msky130_fd_pr__pfet_01v8[vdsat]
let ps_vds = @m.xotal.xmps2.msky130_fd_pr__pfet_01v8[vds]
let ps_sat = @m.xotal.xmps2.msky130_fd_pr__pfet_01v8[vdsat]
let nc_vds = @m.xotal.xmnc2.msky130_fd_pr__nfet_01v8[vds]
let nc_sat = @m.xotal.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
let nm_vds = @m.xotal.xmm2.msky130_fd_pr__nfet_01v8_lvt[vds]
let nm_sat = @m.xotal.xmm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins = vector(4)
let margins[0] = abs(pc_vds) - abs(pc_sat)
let margins[1] = abs(ps_vds) - abs(ps_sat)
let margins[2] = nc_vds - nc_sat
let margins[3] = nm_vds - nm_sat
let ota_margin_mv = 1e3*vecmin(margins)
let gate_v = v(glo)
print ota_margin_mv gate_v

* VOLTAGE INJECTION
ac dec 20 10 1g
let tv = -v(glo)/v(glc)
let ota = v(glo)/(v(sl) - v(yl))
let ota_gain_db = 20*log10(abs(ota[0]))
print ota_gain_db
set voltage_plot = $curplot

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
let ti = -(1 + i(vprobe))/i(vprobe)
let tvc = {$voltage_plot}.tv
let t = (tvc*ti - 1)/(tvc + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fu = -1
meas ac fu when tmag=1 fall=1
meas ac tph_u find tph at=fu
let pm_deg = 180 + tph_u
let loop_sign = real(t[0])/abs(real(t[0]))
let loop_db = 20*log10(tmag[0])
let f0_mhz = fu/1e6
print gain loop_sign loop_db f0_mhz pm_deg
.endc
.end
