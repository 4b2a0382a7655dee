.subckt kakvec_ota vdda vssa inm inp out ib

* BIAS MIRROR
Xmpb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ ib diode, 5 uA
Xmpt sp ib vdda vdda sky130_fd_pr__pfet_01v8 w=72 l=8 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ p tail
Xmps1 tl ib vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ fold source
Xmps2 tr ib vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ fold source

* CASCODE BIAS
Xmpbn vcn ib vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xmnbn vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long diode sets mirror vds
Xmnbp vcp vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xmpbp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long diode sets source vds

* SWITCH REFERENCE
Xr1 vdda rt1 vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr2 rt1 rt2 vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr3 rt2 rt3 vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr4 rt3 vref vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr5 vref rb1 vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr6 rb1 rb2 vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr7 rb2 rb3 vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr8 rb3 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=160

* INPUT PAIRS
Xmp1 fl inp sp sp sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmp2 fr inm sp sp sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmn1 tl inp sn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xmn2 tr inm sn vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* CURRENT SWITCH
Xmsw nsw vref sp sp sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ steers the p tail to the n pair
Xmnsw nsw nsw vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmnt sn nsw vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* FOLDED CASCODE
Xmpc1 dl vcp tl vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
Xmpc2 out vcp tr vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
Xmnc1 dl vcn fl vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmnc2 out vcn fr vssa sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmm1 fl dl vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmm2 fr dl vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends kakvec_ota
