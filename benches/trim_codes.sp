* Static gain at every trim code, gain 40, clocks held in each chop state in turn

.include macro.inc
.include selects.inc
.include ../ip/kakvec_amp.spice

.csparam supply={vdd}

vdda vdda 0 {vdd}
vcmi cmi 0 {vcm}
vdiff vdiff 0 0
esp sp cmi vdiff 0 0.5
esn sn cmi vdiff 0 -0.5
vck ck 0 0
eckin ckin 0 ck 0 1

* The outer sweep holds both clocks low (crossed state), then high (direct state), so one
* operating point from scratch serves a code. The selects are sources altered one code at
* a time.
.control
set num_threads=1
alter vt16 dc=0
let code = 0
while code <= 31
  alter vt$&code dc=$&supply
  dc vdiff -15m 15m 30m vck 0 $&supply $&supply
  let vd = v(outp) - v(outn)
  let points = length(vd)
  let crossed = (vd[1] - vd[0]) / 30m
  let direct = (vd[3] - vd[2]) / 30m
  let gain = (crossed + direct) / 2
  echo "gain_code_$&code = $&gain"
  echo "crossed_code_$&code = $&crossed"
  echo "direct_code_$&code = $&direct"
  echo "points_code_$&code = $&points"
  alter vt$&code dc=0
  let code = code + 1
end
.endc
.end
