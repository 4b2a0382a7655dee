* Whole macro with its logic in lock-in mode at 1.25 MHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
* A 20 ns step limit reads within 0.03 dB of 10 ns at tt, with half the time points.
.param fsig=1.25meg nwin=2 tmax=20n
.include lockin.inc
.end
