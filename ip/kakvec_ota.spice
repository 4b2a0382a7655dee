.subckt kakvec_ota vdda vssa inm inp out ib

* BIAS MIRROR
Xmpb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide for low vdsat at ff_hot
Xmpt sp ib vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 7.5 uA tail
Xmps1 tl ib vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 6.25 uA keeps 2.5 uA in the cascode with the n pair on
Xmps2 tr ib vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* CASCODE BIAS
Xmpbn vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.6 uA into the cascode bias
Xmnbn vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ vdsat near 0.2 V keeps the copy saturated at 1.62 V
Xmnbp vcp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copies 0.6 uA into the replica
* The replica cascode sits one IR drop below vdda, so the fold sources get
* about 0.2 V at every corner and the rest of the headroom goes to the cascode.
Xrcp vdda rcp vssa sky130_fd_pr__res_high_po w=0.35 l=408 $ about 0.245 V drop at 0.6 uA, fold sources 98 mV from triode at ss_cold
Xmpbp vcp vcp rcp vdda sky130_fd_pr__pfet_01v8 w=3.5 l=1.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ cascode density at 0.6 uA

* SWITCH REFERENCE
Xr1 vdda rt1 vssa sky130_fd_pr__res_high_po w=0.35 l=320 $ 2.4 MOhm divider
Xr2 rt1 rt2 vssa sky130_fd_pr__res_high_po w=0.35 l=320
Xr3 rt2 rt3 vssa sky130_fd_pr__res_high_po w=0.35 l=320
Xr4 rt3 vref vssa sky130_fd_pr__res_high_po w=0.35 l=320
Xr5 vref rb1 vssa sky130_fd_pr__res_high_po w=0.35 l=320
Xr6 rb1 rb2 vssa sky130_fd_pr__res_high_po w=0.35 l=320
Xr7 rb2 rb3 vssa sky130_fd_pr__res_high_po w=0.35 l=320
Xr8 rb3 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=320

* INPUT PAIRS
Xmp1 fl inp sp sp sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion, well tied to source
Xmp2 fr inm sp sp sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmn1 tl inp sn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, on above vref
Xmn2 tr inm sn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* CURRENT SWITCH
* Above vref the tail current moves to the n pair, so gm stays near the
* weak-inversion value of one pair across the input range.
Xmsw nsw vref sp sp sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ twice a pair device for a split at vref
Xmnsw nsw nsw vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ takes the switched tail current
Xmnt sn nsw vssa vssa sky130_fd_pr__nfet_01v8 w=4.32 l=2 ad=1.2528 as=1.2528 pd=9.22 ps=9.22 $ 0.72 ratio matches n pair gm to p pair gm

* FOLDED CASCODE
Xmpc1 dl vcp tl vdda sky130_fd_pr__pfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ L=1.5 keeps the fold nodes light
Xmpc2 out vcp tr vdda sky130_fd_pr__pfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xmnc1 dl gl fl vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=1 keeps the fold nodes light
Xmnc2 out gr fr vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmm1 fl dl sl vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for lower flicker
Xmm2 fr dl sr vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrsl sl vssa vssa sky130_fd_pr__res_high_po w=0.35 l=18 $ about 18 kOhm degeneration
Xrsr sr vssa vssa sky130_fd_pr__res_high_po w=0.35 l=18

* CASCODE BOOSTERS
* Each booster holds its fold node at its own vgs, which is lowest where the
* output sits highest (ff_hot) and highest where the output sits lowest (ss_cold).
Xmbl gl fl vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror drain at its own vgs, long for 100 mV of margin at ff_hot
Xmbr gr fr vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmpbl gl ib vdda vdda sky130_fd_pr__pfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 0.5 uA
Xmpbr gr ib vdda vdda sky130_fd_pr__pfet_01v8 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38

.ends kakvec_ota
