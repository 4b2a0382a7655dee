* Whole macro with its logic in lock-in mode at 78.125 kHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
.param fsig=78.125k nwin=32 tmax=80n
.include lockin.inc
.end
