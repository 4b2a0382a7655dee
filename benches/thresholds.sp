* Device thresholds by flavour

* BIAS
vdd vdd 0 {vdd}
vg g 0 0.6
vd d 0 0.6
vgp gp 0 {vdd-0.6}
vdp dp 0 {vdd-0.6}
vsb sb 0 0.8
vgb gb 0 1.4
vdb db 0 1.4

* SOURCE AT THE RAIL
xn1 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 dp gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SOURCE AT 0.8 V, BODY AT GROUND
xn4 db gb sb 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn5 db gb sb 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6 db gb sb 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
print @m.xn1.msky130_fd_pr__nfet_01v8[vth] @m.xn2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xn3.msky130_fd_pr__nfet_g5v0d10v5[vth]
print @m.xp1.msky130_fd_pr__pfet_01v8[vth] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xp3.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xp4.msky130_fd_pr__pfet_01v8_hvt[vth]
print @m.xn4.msky130_fd_pr__nfet_01v8[vth] @m.xn5.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xn6.msky130_fd_pr__nfet_g5v0d10v5[vth]
.endc
.end
