* Whole macro with its logic in lock-in mode at 250 kHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
* A 40 ns step limit reads within 0.003 dB and 0.01 degree of 20 ns at tt, with half the time points.
.param fsig=250k nwin=2 tmax=40n
.include lockin.inc
.end
