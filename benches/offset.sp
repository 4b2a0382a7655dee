* Chopped input offset at 20 kHz, zero input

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

.tran 20n 124u
.meas tran vout avg v(outp,outn) from=24u to=124u
.meas tran vos_uv param='vout/gain*1e6'

.control
set num_threads=1
run
let points = length(time)
print points
.endc
.end
