* Whole macro with its logic in lock-in mode at 1.25 MHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
.param fsig=1.25meg nwin=2 tmax=10n
.include lockin.inc
.end
