* PASS GATES
.subckt kakvec_pass2 a b en enb vdda vssa
Xn a en b vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends kakvec_pass2

.subckt kakvec_pass4 a b en enb vdda vssa
Xn a en b vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends kakvec_pass4

.subckt kakvec_comp vdda vssa xl xr gl gr g2l g2r r1mid gsel1 gsel12

* COMPENSATION
* Rc and Cc are always in. At gains 1 and 12 the 3.9 pF capacitor with its own 19 kOhm
* splits the X pole where the X swing is large.
Xrcl xl ccl vssa sky130_fd_pr__res_high_po w=0.69 l=300 $ Rc, 140 kOhm
Xccl ccl gl sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ Cc, 0.25 pF, small because the gate node sets f0
Xrgl xl cfl vssa sky130_fd_pr__res_high_po w=0.69 l=40 $ 19 kOhm
Xcgl cfl cal sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF
Xsal cal gl gsel1 gsel1b vdda vssa kakvec_pass2
Xsbl cal gl gsel12 gsel12b vdda vssa kakvec_pass2
Xrcr xr ccr vssa sky130_fd_pr__res_high_po w=0.69 l=300 $ Rc, 140 kOhm
Xccr ccr gr sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ Cc, 0.25 pF
Xrgr xr cfr vssa sky130_fd_pr__res_high_po w=0.69 l=40 $ 19 kOhm
Xcgr cfr car sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF
Xsar car gr gsel1 gsel1b vdda vssa kakvec_pass2
Xsbr car gr gsel12 gsel12b vdda vssa kakvec_pass2

* At gains 20 and 40 a weak series keeper ties the open plate to the Rc side, so the
* capacitor carries no charge and no node floats.
Xkaln cal gsel1b knl vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkbln knl gsel12b cfl vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkalp cal gsel1 kpl vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkblp kpl gsel12 cfl vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkarn car gsel1b knr vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkbrn knr gsel12b cfr vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkarp car gsel1 kpr vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkbrp kpr gsel12 cfr vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* GAIN-1 POLE
* Rz and Cz filter the M2 gate at gain 1 alone. Above gain 1 Cz hangs on an off device,
* which holds its plate at the gate level through leakage. An on keeper there put Cz on the
* gate node up to a few MHz and halved the CCII bandwidth.
Xrzl0 gl rzl1 vssa sky130_fd_pr__res_high_po w=0.69 l=120 $ Rz, 333 kOhm in six pieces
Xrzl1 rzl1 rzl2 vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xrzl2 rzl2 rzl3 vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xrzl3 rzl3 rzl4 vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xrzl4 rzl4 rzl5 vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xrzl5 rzl5 g2l vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xszl gl g2l gsel1b gsel1 vdda vssa kakvec_pass4
Xczl czl vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Cz, 1 pF
Xscln g2l gsel1 czl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsclp g2l gsel1b czl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskl czl vssa gl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always off
Xrzr0 gr rzr1 vssa sky130_fd_pr__res_high_po w=0.69 l=120 $ Rz, 333 kOhm in six pieces
Xrzr1 rzr1 rzr2 vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xrzr2 rzr2 rzr3 vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xrzr3 rzr3 rzr4 vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xrzr4 rzr4 rzr5 vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xrzr5 rzr5 g2r vssa sky130_fd_pr__res_high_po w=0.69 l=120
Xszr gr g2r gsel1b gsel1 vdda vssa kakvec_pass4
Xczr czr vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Cz, 1 pF
Xscrn g2r gsel1 czr vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xscrp g2r gsel1b czr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskr czr vssa gr vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ always off

* COMMON-MODE COMPENSATION
* In common mode each X node sees R1/2 + 2 Rcm + 2/(s Ccm), and the differential loop never
* sees this network. The two parts are equal at 2.3 MHz at gain 40 and 1.5 MHz at gain 20,
* below the common-mode loop's crossover at both gains, so the X node is mostly resistive
* where that loop crosses. The second MIM layer is stacked over the first, which doubles Ccm
* in the same area.
Xrcm r1mid cmc vssa sky130_fd_pr__res_high_po w=0.69 l=1 $ 0.5 kOhm
Xccm cmc vssa sky130_fd_pr__cap_mim_m3_1 w=120 l=120 $ 29 pF
Xccm2 cmc vssa sky130_fd_pr__cap_mim_m3_2 w=120 l=120 $ 29 pF, stacked over Xccm

* GAIN SELECT INVERTERS
Xig1n gsel1b gsel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xig1p gsel1b gsel1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xig12n gsel12b gsel12 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xig12p gsel12b gsel12 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kakvec_comp
