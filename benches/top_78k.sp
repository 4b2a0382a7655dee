* Whole macro with its logic in lock-in mode at 78.125 kHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
* A 320 ns step limit reads within 0.02 dB and 0.01 degree of 160 ns at tt, with 65 % of its time
* points.
.param fsig=78.125k nwin=32 tmax=320n
.include lockin.inc
.end
