.subckt kakvec_cmfb vdda vssa cm vcmfb ib

* TAIL
Xmib_0 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two 2.5 uA units
Xmib_1 ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmt_0 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmt_1 tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* HALF-SUPPLY REFERENCE
Xr1 vdda rt1 vssa sky130_fd_pr__res_high_po w=0.35 l=160 $ 600 kOhm in all
Xr2 rt1 ref vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr3 ref rb1 vssa sky130_fd_pr__res_high_po w=0.35 l=160
Xr4 rb1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=160

* INPUT PAIR
Xm1 d1 cm tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt in weak inversion senses 0.81 V at ss_cold
Xm2 vcmfb ref tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* MIRROR LOAD
* The 5:12 mirror leaves 0.7 of the tail current in the diode at balance, and
* drain mismatch in the pair and mirror adds the last few percent.
Xm3_0 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm3_1 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm3_2 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm3_3 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm3_4 d1 d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_0 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_1 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_2 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_3 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_4 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_5 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_6 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_7 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_8 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_9 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_10 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4_11 vcmfb d1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT DIODE
Xmd vcmfb vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the M4b devices in the core

.ends kakvec_cmfb
