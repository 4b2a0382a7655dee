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

.control
set num_threads=1
option temp=-20
tran 20n 124u
meas tran vcold avg v(outp,outn) from=24u to=124u
let points_cold = length(time)
option temp=85
tran 20n 124u
meas tran vhot avg v(outp,outn) from=24u to=124u
let points_hot = length(time)
let tc_uv_per_c = (vhot - vcold)/40/105*1e6
print points_cold points_hot tc_uv_per_c
.endc
.end
