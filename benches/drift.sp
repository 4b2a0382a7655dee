* Chopped offset drift from -20 C to 85 C

.include macro.inc
.include selects.inc
.include ../ip/kakvec_amp.spice

vdda vdda 0 {vdd}

* INPUT AT COMMON MODE
vsp sp 0 {vcm}
vsn sn 0 {vcm}

* CHOPPER MODE CLOCK
vck ck 0 pulse(0 {vdd} 24u 2n 2n {25u-2n} 50u)
vckin ckin 0 pulse(0 {vdd} 24u 2n 2n {25u-2n} 50u)

* One chop period after the settling at each temperature, as in the offset bench.
.control
set num_threads=1
save v(outp) v(outn)
option temp=-20
tran 200n 74u
let vd = v(outp) - v(outn)
meas tran vcold avg vd from=24u to=74u
set cold = "$&vcold"
let n_cold = length(time)
set points_cold = "$&n_cold"
option temp=85
tran 200n 74u
let vd = v(outp) - v(outn)
meas tran vhot avg vd from=24u to=74u
let points_hot = length(time)
let tc_uv_per_c = (vhot - $cold)/40/105*1e6
let points_cold = $points_cold
print points_cold points_hot tc_uv_per_c
.endc
.end
