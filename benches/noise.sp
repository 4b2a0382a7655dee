* Input-referred noise at 10 kHz, unchopped estimate
* ngspice's devices are silent in a transient and it has no periodic noise analysis, so this
* is the .noise of the circuit with its switches held in the straight state: an estimate.

.include macro.inc
.include selects.inc
.include ../ip/kakvec_amp.spice

vdda vdda 0 {vdd}

* DIFFERENTIAL SOURCE
vin d 0 dc 0 ac 1
vcmn cmn 0 {vcm}
esp sp cmn d 0 0.5
esn sn cmn d 0 -0.5

* CLOCKS HELD
vck ck 0 {vdd}
vckin ckin 0 {vdd}

.control
set num_threads=1
noise v(outp,outn) vin dec 10 1k 100k
setplot noise1
let vn_10k_nv = inoise_spectrum[10]*1e9
let vo_10k_nv = onoise_spectrum[10]*1e9
print frequency[10] vn_10k_nv vo_10k_nv
.endc
.end
