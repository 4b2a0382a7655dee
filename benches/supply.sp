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

.tran 20n 74u
.meas tran idd avg i(vdda) from=24u to=74u
.meas tran idd_ua param='-idd*1e6'

.control
set num_threads=1
run
let points = length(time)
print points
.endc
.end
