* Output change for 10 mV in as the input common mode steps from 0.5 V to VDD - 0.5 V

.include macro.inc
.include selects.inc
.include ../ip/kakvec_amp.spice

vdda vdda 0 {vdd}

* COMMON-MODE STEPS
* Five levels, 75 us each, stepping on a chop edge; the last 50 us of each are averaged.
.param cstep={(vdd-1)/4}
vcmn cmn 0 pwl(0 0.5 75u 0.5 75.1u {0.5+cstep} 150u {0.5+cstep} 150.1u {0.5+2*cstep}
+ 225u {0.5+2*cstep} 225.1u {0.5+3*cstep} 300u {0.5+3*cstep} 300.1u {0.5+4*cstep})
vsp sp cmn 5m
vsn cmn sn 5m

* CHOPPER MODE CLOCK
vck ck 0 pulse(0 {vdd} 0 2n 2n {25u-2n} 50u)
vckin ckin 0 pulse(0 {vdd} 0 2n 2n {25u-2n} 50u)

.tran 200n 375u

.control
set num_threads=1
save v(outp) v(outn) i(vdda)
run
let vd = v(outp) - v(outn)
meas tran v0 avg vd from=25u to=75u
meas tran v1 avg vd from=100u to=150u
meas tran v2 avg vd from=175u to=225u
meas tran v3 avg vd from=250u to=300u
meas tran v4 avg vd from=325u to=375u
let levels = vector(5)
let levels[0] = v0
let levels[1] = v1
let levels[2] = v2
let levels[3] = v3
let levels[4] = v4
let change_pct = (vecmax(levels) - vecmin(levels))/abs(v2)*100
let points = length(time)
print change_pct points
.endc
.end
