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

.tran 50n {tstop}

.control
set num_threads=1
save v(outp) v(outn)
run
let points = length(time)
print points

* CHOP-PERIOD AVERAGES
* The average over one whole chop period, for every start time, takes out the
* chop-edge transients that repeat in steady state.
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
let step = time[1] - time[0]
let span = floor(50e-6/step + 0.5)
let last = length(vd) - 1
let area = integ(vd)
let window = (area[span, last] - area[0, last - span])/(span*step)
let starts = time[0, last - span]
let final = window[length(window) - 1]
let final_cm = vc[last]

* LAST START OUTSIDE THE BANDS (0.1 % DIFFERENTIAL, 10 MV COMMON MODE)
let index = length(window) - 1
let settled = -1
while index >= 0
  if abs(window[index] - final) > 0.001*abs(final)
    let settled = starts[index]
    break
  end
  if abs(vc[index] - final_cm) > 0.01
    let settled = starts[index]
    break
  end
  let index = index - 1
end
let settle_us = (settled - tramp)*1e6
let final_mv = final*1e3
let final_cm_mv = final_cm*1e3
print final_mv final_cm_mv settle_us
.endc
.end
