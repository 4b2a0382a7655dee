* X follower error of both CCIIs against input common mode, gain 40, code 16, clocks held

.include macro.inc
.include selects.inc
.include ../ip/kakvec_amp.spice

.csparam cmtop={vdd-0.5+1e-6}

vdda vdda 0 {vdd}
vcmi cmi 0 {vcm}
vdiff vdiff 0 0
esp sp cmi vdiff 0 0.5
esn sn cmi vdiff 0 -0.5
vck ck 0 0
vckin ckin 0 0

* The common mode is the inner sweep, so the 30 mV step of the input is taken once.
.control
set num_threads=1
save xamp.yl xamp.yr xamp.sl xamp.sr
dc vcmi 0.5 $&cmtop 0.05 vdiff -15m 15m 30m
let y = v(xamp.yl) - v(xamp.yr)
let s = v(xamp.sl) - v(xamp.sr)
let n = length(y) / 2
let k = 0
while k < n
  let lo = k + 0
  let hi = k + n
  let cm = 50 + 5 * k
  let err = 100 * ((s[hi] - s[lo]) / (y[hi] - y[lo]) - 1)
  echo "follower_err_pct_cm$&cm = $&err"
  let k = k + 1
end
.endc
.end
