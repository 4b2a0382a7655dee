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

.tran 20n 375u
.meas tran v0 avg v(outp,outn) from=25u to=75u
.meas tran v1 avg v(outp,outn) from=100u to=150u
.meas tran v2 avg v(outp,outn) from=175u to=225u
.meas tran v3 avg v(outp,outn) from=250u to=300u
.meas tran v4 avg v(outp,outn) from=325u to=375u
.meas tran change_pct param='(max(max(max(v0,v1),max(v2,v3)),v4) - min(min(min(v0,v1),min(v2,v3)),v4)) / abs(v2) * 100'

.control
set num_threads=1
run
let points = length(time)
print points
.endc
.end
