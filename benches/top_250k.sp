* Whole macro with its logic demodulating at 250 kHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
.param div=10 nsettle=10 nwin=10
.include lockin.inc
.end
