kakvec_chop pass-gate resistance over the input range

.include ../ip/kakvec_chop.spice

vdd vdda 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* INPUT SWEEP
* x runs from 0 to 1 so the input spans 0.5 V to VDD - 0.5 V at every supply.
vx x 0 0
bin in 0 v={0.5} + v(x)*{vdd - 1}

* STRAIGHT AND CROSSED
xstraight vdda 0 in in yls yrs hi lo lo hi kakvec_chop
xcrossed vdda 0 in in ylc yrc lo hi hi lo kakvec_chop

* TEST CURRENTS
ia yls 0 1u
ib yrs 0 1u
ic yrc 0 1u
id ylc 0 1u

.control
set num_threads=1
dc vx 0 1 0.01
let ron_a = vecmax((v(in) - v(yls)) / 1u)
let ron_b = vecmax((v(in) - v(yrs)) / 1u)
let ron_c = vecmax((v(in) - v(yrc)) / 1u)
let ron_d = vecmax((v(in) - v(ylc)) / 1u)
let ron_max = ron_a
if ron_b > ron_max
  let ron_max = ron_b
end
if ron_c > ron_max
  let ron_max = ron_c
end
if ron_d > ron_max
  let ron_max = ron_d
end
print ron_a ron_b ron_c ron_d
print ron_max
.endc

.end
