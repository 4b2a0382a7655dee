.subckt kakvec_amp vdda vssa inp inn outp outn ibias ck ckin gsel1 gsel12 gsel20 gsel40
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31

* INPUT CHOPPER
xchop vdda vssa inp inn yl yr i1 i1b i2 i2b kakvec_chop

* CCII AMPLIFIERS
xotal vdda vssa yl sl gl ibl kakvec_ota
xotar vdda vssa yr sr gr ibr kakvec_ota

* CORE
xcore vdda vssa gl gr g2l g2r xl xr r1mid sl sr outp outn cm vcmfb ibn ibp c1 c1b c2 c2b gsel1 gsel12 gsel20 gsel40
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31 kakvec_core

* COMPENSATION
xcomp vdda vssa xl xr gl gr g2l g2r r1mid gsel1 gsel12 kakvec_comp

* COMMON-MODE FEEDBACK
xcmfb vdda vssa cm vcmfb ibc kakvec_cmfb

* BIAS
xbias vdda vssa ibias ibl ibr ibn ibp ibc kakvec_bias

* SWITCH PHASES
xclk vdda vssa ck ckin c1 c1b c2 c2b i1 i1b i2 i2b kakvec_clkdrv

* WIRE LOADS
* The core is extracted, so only the chopper and OTA input nets keep an estimate, about
* 0.1 fF/um of metal 2 over the 150 um between those blocks
cw_yl yl vssa 15f
cw_yr yr vssa 15f
cw_i1 i1 vssa 10f
cw_i1b i1b vssa 10f
cw_i2 i2 vssa 10f
cw_i2b i2b vssa 10f
.ends
