.subckt kakvec_chop vdda vssa inp inn yl yr i1 i1b i2 i2b

* STRAIGHT
xna inp i1 yl vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W=6 with xpa keeps Ron under 2 kOhm at ss_cold
xpa inp i1b yl vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W=12 cancels the xna channel charge near VDD/2, L is the lvt minimum
xnb inn i1 yr vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xna
xpb inn i1b yr vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xpa

* CROSSED
xnc inp i2 yr vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xna
xpc inp i2b yr vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xpa
xnd inn i2 yl vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xna
xpd inn i2b yl vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as xpa

.ends kakvec_chop
