* Kakvec blocks wired as in kakvec_amp, clocks held straight, with the M1/M2 gate net of the
* left side (glo from the OTA, glc into the core) and the vcmfb net (vcmfbo from the CMFB,
* vcmfbc into the core) left open for a loop probe

.include selects.inc
.include fixture.inc

* SUPPLY, SOURCES AND CLOCKS
vdda vdda 0 {vdd}
vsp sp 0 {vcm}
vsn sn 0 {vcm}
vck ck 0 {vdd}
vckin ckin 0 {vdd}

* BLOCKS
xchop vdda 0 inp inn yl yr i1 i1b i2 i2b kakvec_chop
xotal vdda 0 yl sl glo ibl kakvec_ota
xotar vdda 0 yr sr gr ibr kakvec_ota
xcore vdda 0 glc gr sl sr outp outn cm vcmfbc ibn ibp c1 c1b c2 c2b gsel1 gsel12 gsel20 gsel40
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31 kakvec_core
xcmfb vdda 0 cm vcmfbo ibc kakvec_cmfb
xbias vdda 0 ibias ibl ibr ibn ibp ibc kakvec_bias
xclk vdda 0 ck ckin c1 c1b c2 c2b i1 i1b i2 i2b kakvec_clkdrv
