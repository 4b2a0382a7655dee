* Whole macro with its logic in vector mode at 78.125 kHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
.param div=32 nsettle=3 nwin=4
.include vector.inc
.end
