* Analog supply current over one chop period

.include macro.inc
.include selects.inc
.include ../ip/kakvec_amp.spice

vdda vdda 0 {vdd}

* INPUT
vsp sp 0 {vcm+5m}
vsn sn 0 {vcm-5m}

* CHOPPER MODE CLOCK
vck ck 0 pulse(0 {vdd} 24u 2n 2n {25u-2n} 50u)
vckin ckin 0 pulse(0 {vdd} 24u 2n 2n {25u-2n} 50u)

.tran 200n 74u

.control
set num_threads=1
save v(outp) v(outn) i(vdda)
run
let vd = v(outp) - v(outn)
meas tran idd avg i(vdda) from=24u to=74u
let points = length(time)
let idd_ua = -idd*1e6
print idd_ua points
.endc
.end
