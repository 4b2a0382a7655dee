.subckt kakvec_ota vdda vssa inm inp out ib

* BIAS MIRROR
Xmpb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide for low vdsat at ff_hot
Xmpt sp ib vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 7.5 uA tail
Xmps1 tl ib vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 6.25 uA keeps 2.5 uA in the cascode with the n pair on
Xmps2 tr ib vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* BOOSTER SINK BIAS
Xmpbn vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.6 uA into the sink bias
Xmnbn vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ vdsat near 0.2 V keeps the sinks saturated at 1.62 V

* SWITCH REFERENCE
* The tail moves to the n pair below the operating band, at the n pair's floor plus a
* margin. A diode at the pair's density on a resistor carrying a copy of the PTAT bias
* current makes it, so the resistor drop rises with temperature as the diode falls.
Xmpr vref ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.625 uA
Xmnr vref vref rt vssa sky130_fd_pr__nfet_01v8_lvt w=9.26 l=2 ad=2.6854 as=2.6854 pd=19.1 ps=19.1 $ density of an n pair device at the full tail
Xrr rt vssa vssa sky130_fd_pr__res_high_po w=0.35 l=190 $ about 0.13 V, leaves the n tail 63 to 71 mV over vdsat with the input at vref

* INPUT PAIRS
Xmp1 fl inp sp sp sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, well tied to source
Xmp2 fr inm sp sp sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmn1 tl inp sn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, on above vref
Xmn2 tr inm sn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* CURRENT SWITCH
* Above vref the tail current moves to the n pair, so gm stays near the
* weak-inversion value of one pair across the input range.
Xmsw nsw vref sp sp sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ twice a pair device, so the split is at vref
Xmnsw nsw nsw vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ takes the switched tail current
Xmnt sn nsw vssa vssa sky130_fd_pr__nfet_01v8 w=4.32 l=2 ad=1.2528 as=1.2528 pd=9.22 ps=9.22 $ 0.72 ratio matches n pair gm to p pair gm

* FOLDED CASCODE
Xmpc1 dl vcp1 tl vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt keeps the booster output off the floor at ss_cold, L=1.5 keeps the fold nodes light
Xmpc2 out vcp2 tr vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xmnc1 dl gl fl vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=1 keeps the fold nodes light
Xmnc2 out gr fr vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmm1 fl dl sl vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for lower flicker
Xmm2 fr dl sr vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrsl sl vssa vssa sky130_fd_pr__res_high_po w=0.35 l=18 $ about 18 kOhm degeneration
Xrsr sr vssa vssa sky130_fd_pr__res_high_po w=0.35 l=18

* P CASCODE BOOSTERS
* The output sits at the M1 gate level, only about 0.5 V below vdda at ff_hot, so the p
* cascodes are boosted too. Each booster holds its fold node one lvt vsg below vdda, which
* moves with the M1 gate over corners and leaves both the fold source and the cascode
* about 0.11 V or more above vdsat.
Xmqb1 vcp1 tl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 12 shares the headroom evenly at ff_hot
Xmqs1 vcp1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.6 uA sink
Xmqb2 vcp2 tr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmqs2 vcp2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58

* N CASCODE BOOSTERS
* Each booster holds its fold node at its own vgs, which is lowest where the
* output sits highest (ff_hot) and highest where the output sits lowest (ss_cold).
Xmbl gl fl vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror drain at its own vgs, long for 100 mV of margin at ff_hot
Xmbr gr fr vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmpbl gl ib vdda vdda sky130_fd_pr__pfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 0.5 uA
Xmpbr gr ib vdda vdda sky130_fd_pr__pfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38

.ends kakvec_ota
