* Start-up from a 10 us supply ramp, chopper mode at 20 kHz, 10 mV in, whole macro with its logic

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
.param div=125 chop=1 trst=5u tramp=10u tstop=250u
.csparam tramp={tramp}

* SUPPLY RAMP
vdda vdda 0 pwl(0 0 {tramp} {vdd})

* INPUT
vsp sp 0 {vcm+5m}
vsn sn 0 {vcm-5m}

* SMOOTHING
* A 2 us filter in the bench takes the chop-edge glitches out of the settling test.
bdiff diff 0 v=v(outp,outn)
rf diff smooth 2k
cf smooth 0 1n
bcm cmo 0 v=(v(outp)+v(outn))/2
rfc cmo cmsmooth 2k
cfc cmsmooth 0 1n

.tran 50n {tstop}

.control
set num_threads=1
save v(smooth) v(cmsmooth) v(outp) v(outn)
run
let points = length(time)
let last = length(time) - 1
let final = v(smooth)[last]
let final_cm = v(cmsmooth)[last]
let outside = abs(v(smooth) - final) - 0.01*abs(final)
let outside_cm = abs(v(cmsmooth) - final_cm) - 0.02
let t_diff = -1
let t_cm = -1
meas tran t_diff when outside=0 cross=last
meas tran t_cm when outside_cm=0 cross=last
let settled = t_diff
if t_cm > settled
  let settled = t_cm
end
let settle_us = (settled - tramp)*1e6
let final_mv = final*1e3
let final_cm_mv = final_cm*1e3
print final_mv final_cm_mv settle_us points
.endc
.end
