* Whole macro with its logic in lock-in mode at 78.125 kHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
* A 160 ns step limit reads within 0.004 dB and 0.003 degree of 80 ns at tt, with 38 % fewer time points.
.param fsig=78.125k nwin=32 tmax=160n
.include lockin.inc
.end
