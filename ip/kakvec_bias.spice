.subckt kakvec_bias vdda vssa ibias ota_l ota_r core_n core_p cmfb

* BENCH CURRENT MIRRORS
Xmni0 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two 2.5 uA units
Xmni1 ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmncp0 core_p ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmncp1 core_p ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmnd0 pdiode ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit keeps the pfet side at 2.5 uA
Xmpd0 pdiode pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpcn0 core_n pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpcn1 core_n pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpcm0 cmfb pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmpcm1 cmfb pdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONSTANT-GM REFERENCE
Xmpa na pg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=4 for a 1:1 copy
Xmpb pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmna na na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, so gm follows 1/rref
Xmnb0 pg na nr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ K = 8
Xmnb1 pg na nr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnb2 pg na nr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnb3 pg na nr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnb4 pg na nr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnb5 pg na nr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnb6 pg na nr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnb7 pg na nr vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrref nr vssa vssa sky130_fd_pr__res_high_po w=0.35 l=31.5 $ about 30 kOhm sets 2.5 uA at tt
* About 0.13 uA from ibias is pulled out of the pfet diode, so the loop
* cannot rest in its zero-current state.
Xmnj pg ibias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA OUTPUTS
Xmnol0 ota_l na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two copies of mna
Xmnol1 ota_l na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnor0 ota_r na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmnor1 ota_r na vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends kakvec_bias
