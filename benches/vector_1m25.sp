* Whole macro with its logic in vector mode at 1.25 MHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
.param div=2 nsettle=30 nwin=16
.include vector.inc
.end
