* CCII loop gain and phase margin, left side broken at the M1/M2 gates, clocks held straight

.include loops.inc
.csparam gain={gain}

* CLOSED NET
vshort vcmfbc vcmfbo 0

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
