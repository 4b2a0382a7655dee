.subckt kakvec_clkdrv vdda vssa ck ckin c1 c1b c2 c2b i1 i1b i2 i2b

* Logic pfets are L=0.25, because pfet_01v8 at L=0.15 leaks about 50 nA/um
* at ff_hot against a few pA/um at L=0.25.

* INPUT BUFFERS
xck_in_n ck_b ck vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_in_p ck_b ck vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xck_re_n ck_buf ck_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xck_re_p ck_buf ck_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xckin_in_n ckin_b ckin vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckin_in_p ckin_b ckin vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xckin_re_n ckin_buf ckin_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckin_re_p ckin_buf ckin_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* CK DELAY
* Two RC sections of about 1.2 ns that move in opposite directions, so an
* offset of the sense threshold from VDD/2 cancels between them. The lvt
* sense inverters keep their gain at ss_cold, where nfet_01v8 and pfet_01v8
* thresholds add up to nearly VDD. res_high_po 35 kOhm, MIM 35 fF.
xckdelay_drive1_n ckdelay_x1 ck_buf vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckdelay_drive1_p ckdelay_x1 ck_buf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckdelay_r1 ckdelay_x1 ckdelay_rc1 vssa sky130_fd_pr__res_high_po w=0.35 l=34
xckdelay_c1 ckdelay_rc1 vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xckdelay_sense1_n ckdelay_s1 ckdelay_rc1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckdelay_sense1_p ckdelay_s1 ckdelay_rc1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckdelay_buffer1_n ckdelay_s1b ckdelay_s1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckdelay_buffer1_p ckdelay_s1b ckdelay_s1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xckdelay_drive2_n ckdelay_x2 ckdelay_s1b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckdelay_drive2_p ckdelay_x2 ckdelay_s1b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckdelay_r2 ckdelay_x2 ckdelay_rc2 vssa sky130_fd_pr__res_high_po w=0.35 l=34
xckdelay_c2 ckdelay_rc2 vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xckdelay_sense2_n ck_late_b ckdelay_rc2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckdelay_sense2_p ck_late_b ckdelay_rc2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckdelay_buffer2_n ck_late ck_late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckdelay_buffer2_p ck_late ck_late_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* CKIN DELAY
xckindelay_drive1_n ckindelay_x1 ckin_buf vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckindelay_drive1_p ckindelay_x1 ckin_buf vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckindelay_r1 ckindelay_x1 ckindelay_rc1 vssa sky130_fd_pr__res_high_po w=0.35 l=34
xckindelay_c1 ckindelay_rc1 vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xckindelay_sense1_n ckindelay_s1 ckindelay_rc1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckindelay_sense1_p ckindelay_s1 ckindelay_rc1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckindelay_buffer1_n ckindelay_s1b ckindelay_s1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckindelay_buffer1_p ckindelay_s1b ckindelay_s1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xckindelay_drive2_n ckindelay_x2 ckindelay_s1b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckindelay_drive2_p ckindelay_x2 ckindelay_s1b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckindelay_r2 ckindelay_x2 ckindelay_rc2 vssa sky130_fd_pr__res_high_po w=0.35 l=34
xckindelay_c2 ckindelay_rc2 vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xckindelay_sense2_n ckin_late_b ckindelay_rc2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckindelay_sense2_p ckin_late_b ckindelay_rc2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckindelay_buffer2_n ckin_late ckin_late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckindelay_buffer2_p ckin_late ckin_late_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* S1 TO S4 PHASES
* c1 = ck or ck_late, c2 = not (ck and ck_late)
xc1_gate_na c1_logic ck_b c1_gate_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1_gate_nb c1_gate_stack ck_late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1_gate_pa c1_logic ck_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc1_gate_pb c1_logic ck_late_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc2_gate_na c2_logic ck_buf c2_gate_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2_gate_nb c2_gate_stack ck_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc2_gate_pa c2_logic ck_buf vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc2_gate_pb c2_logic ck_late vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* S_IN PHASES
* i1 = ckin and ckin_late, i2 = not (ckin or ckin_late)
xi1_gate_na i1_logic ckin_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1_gate_nb i1_logic ckin_late_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1_gate_pa i1_gate_stack ckin_b vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xi1_gate_pb i1_logic ckin_late_b i1_gate_stack vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xi2_gate_na i2_logic ckin_buf vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2_gate_nb i2_logic ckin_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2_gate_pa i2_gate_stack ckin_buf vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xi2_gate_pb i2_logic ckin_late i2_gate_stack vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* S1 TO S4 DRIVERS
* W=1/3 for sub-ns edges into eight pass gates a phase
xc1_pre_n c1_mid c1_logic vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_pre_p c1_mid c1_logic vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc1_out_n c1 c1_mid vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1_out_p c1 c1_mid vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc1b_pre1_n c1b_mid1 c1_logic vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b_pre1_p c1b_mid1 c1_logic vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc1b_pre2_n c1b_mid2 c1b_mid1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b_pre2_p c1b_mid2 c1b_mid1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc1b_out_n c1b c1b_mid2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1b_out_p c1b c1b_mid2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2_pre_n c2_mid c2_logic vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_pre_p c2_mid c2_logic vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc2_out_n c2 c2_mid vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2_out_p c2 c2_mid vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2b_pre1_n c2b_mid1 c2_logic vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b_pre1_p c2b_mid1 c2_logic vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc2b_pre2_n c2b_mid2 c2b_mid1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b_pre2_p c2b_mid2 c2b_mid1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xc2b_out_n c2b c2b_mid2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2b_out_p c2b c2b_mid2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* S_IN DRIVERS
* W=2/6 for the W=12 lvt pfets of kakvec_chop
xi1_pre_n i1_mid i1_logic vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1_pre_p i1_mid i1_logic vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi1_out_n i1 i1_mid vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_out_p i1 i1_mid vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi1b_pre1_n i1b_mid1 i1_logic vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1b_pre1_p i1b_mid1 i1_logic vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi1b_pre2_n i1b_mid2 i1b_mid1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1b_pre2_p i1b_mid2 i1b_mid1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi1b_out_n i1b i1b_mid2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1b_out_p i1b i1b_mid2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2_pre_n i2_mid i2_logic vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2_pre_p i2_mid i2_logic vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi2_out_n i2 i2_mid vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_out_p i2 i2_mid vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2b_pre1_n i2b_mid1 i2_logic vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2b_pre1_p i2b_mid1 i2_logic vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi2b_pre2_n i2b_mid2 i2b_mid1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2b_pre2_p i2b_mid2 i2b_mid1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xi2b_out_n i2b i2b_mid2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2b_out_p i2b i2b_mid2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends kakvec_clkdrv
