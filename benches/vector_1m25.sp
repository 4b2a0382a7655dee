* Whole macro with its logic in vector mode at 1.25 MHz, gain 40, code 16

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
* Fifteen periods settle it and eight make a window: against 30 and 16 the magnitude reads within
* 0.001 dB at tt, in 60 % of the CPU time.
.param div=2 nsettle=15 nwin=8
.include vector.inc
.end
