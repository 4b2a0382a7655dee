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

* One chop period after the settling read within 0.2 uV of two.
.tran 200n 74u

.control
set num_threads=1
save v(outp) v(outn) i(vdda)
run
let vd = v(outp) - v(outn)
meas tran vout avg vd from=24u to=74u
let points = length(time)
let vos_uv = vout/40*1e6
print vos_uv points
.endc
.end
