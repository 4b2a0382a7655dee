* Whole macro with its logic in lock-in mode at 250 kHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
.param fsig=250k nwin=2 tmax=20n
.include lockin.inc
.end
