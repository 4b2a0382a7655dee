* CMFB loop gain and phase margin, broken at vcmfb, clocks held straight

.include loops.inc

* CLOSED NET
vshort glc glo 0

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
