* CMFB loop gain and phase margin, broken at vcmfb, clocks held straight

.include selects.inc
.param vcm=0.9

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
xotal vdda 0 yl sl gl ibl kakvec_ota
xotar vdda 0 yr sr gr ibr kakvec_ota
xcore vdda 0 gl gr sl sr outp outn cm vcmfbc ibn ibp c1 c1b c2 c2b gsel1 gsel12 gsel20 gsel40
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31 kakvec_core
xcmfb vdda 0 cm vcmfbo ibc kakvec_cmfb
xbias vdda 0 ibias ibl ibr ibn ibp ibc kakvec_bias
xclk vdda 0 ck ckin c1 c1b c2 c2b i1 i1b i2 i2b kakvec_clkdrv

* PROBE
* Voltage and current injection at the CMFB output (Middlebrook's double injection), with
* Tv = -v(vcmfbo)/v(vcmfbc), Ti = i(into CMFB)/i(into core) and T = (Tv Ti - 1)/(Tv + Ti + 2).
vprobe vcmfbc vcmfbo dc 0 ac 1
iprobe 0 vcmfbo dc 0 ac 0

.control
set num_threads=1
op
let cm_v = v(cm)
print cm_v

* VOLTAGE INJECTION
ac dec 20 10 1g
let tv = -v(vcmfbo)/v(vcmfbc)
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
let fu_mhz = fu/1e6
print loop_sign loop_db fu_mhz pm_deg
.endc
.end
