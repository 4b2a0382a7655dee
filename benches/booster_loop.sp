kakvec_core boosted cascodes: booster loop gain, phase margin and input-device saturation

* Every device below has the size and connection of its counterpart in kakvec_core, and
* the boosters are the core's own subcircuits. One side is built, clocks held straight.
* Only the booster subcircuits are taken from the core's file; the core itself is not placed.
.include ../ip/kakvec_core.spice

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
ibn vdda ibn 5u
ibp ibp 0 5u
xmnb ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpb ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PFET CASCODE BIAS
xmtop m1rep vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.5 l=4.9 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmcr vbpc vbpc m1rep m1rep sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcrs vbpc ibn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NFET CASCODE BIAS AND A_P REFERENCE
xmbot vrefp vbnc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn vbnc vbnc vrefp vrefp sky130_fd_pr__nfet_01v8_lvt w=13.333 l=2 ad=3.867 as=3.867 pd=27.247 ps=27.247
xmcns vbnc ibp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfr 0 vrefp fref vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfrs fref ibp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* X BRANCH
* The M1 gate is tied to X in place of the OTA, so M1 carries the M3 current and the
* M11 source (the A_N reference) sits where the CCII loop puts it.
xm1 m1d g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=34 l=4.9 ad=9.86 as=9.86 pd=68.58 ps=68.58
xmdp m1d 0 cs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 g vbpc cs cs sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm33 g vbnc ns ns sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmdn ns vdda m3d 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 m3d ibn 0 0 sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58

* OUTPUT BRANCH, M2 AND M22
xm2 m2d g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=34 l=4.9 ad=9.86 as=9.86 pd=68.58 ps=68.58
xs1 m2d 0 p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm22 z g22 p p sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs3a san 0 p vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3cn bnl vdda g22 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3cp bnl 0 g22 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan vdda 0 san cs bnd ibn kakvec_booster_n

* OUTPUT BRANCH, M4 AND M44
xm44 z g44 n n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs2 m4d vdda n 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4a m4d ibn 0 0 sky130_fd_pr__nfet_01v8 w=34 l=8 ad=9.86 as=9.86 pd=68.58 ps=68.58
xm4b m4d vcmfb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4a sap vdda n 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4cn bpl vdda g44 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4cp bpl 0 g44 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap vdda 0 sap fref bpd ibn ibp kakvec_booster_p

* CMFB DIODE
* 3.75 uA in the CMFB diode stands for the loop at cm = vdd/2.
icmfb vdda vcmfb 3.75u
xcmd vcmfb vcmfb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Z NODE LOAD
* R2 from Z to cm is 124.5 units (114 plus the trim section), the output tap drives 1 pF.
vcm cm 0 {vdd/2}
xr2 z cm 0 sky130_fd_pr__res_high_po w=1.41 l=592.6
clz z 0 1p

* PROBES
* Voltage and current injection at each booster output (Middlebrook's double injection),
* with Tv = -v(driver)/v(load), Ti = i(into driver)/i(into load), T = (Tv Ti - 1)/(Tv + Ti + 2).
vpn bnl bnd dc 0 ac 0
ipn 0 bnd dc 0 ac 0
vpp bpl bpd dc 0 ac 0
ipp 0 bpd dc 0 ac 0

.control
set num_threads=1
op
let n_vds = @m.xan.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]
let n_sat = @m.xan.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let p_vds = @m.xap.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let p_sat = @m.xap.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_n_mv = 1e3*(n_vds - n_sat)
let sat_p_mv = 1e3*(p_vds - p_sat)
let z_v = v(z)
let m2_vsd = v(vdda) - v(m2d)
print sat_n_mv sat_p_mv z_v m2_vsd

* A_N LOOP
alter @vpn[acmag] = 1
ac dec 20 10 1g
let tv = -v(bnd)/v(bnl)
set voltage_plot = $curplot
alter @vpn[acmag] = 0
alter @ipn[acmag] = 1
ac dec 20 10 1g
let ti = -(1 + i(vpn))/i(vpn)
let tvc = {$voltage_plot}.tv
let t = (tvc*ti - 1)/(tvc + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fu = -1
meas ac fu when tmag=1 fall=1
meas ac tph_u find tph at=fu
let pm_n_deg = 180 + tph_u
let f0_n_mhz = fu/1e6
let loop_n_db = 20*log10(tmag[0])
print loop_n_db f0_n_mhz pm_n_deg
alter @ipn[acmag] = 0

* A_P LOOP
alter @vpp[acmag] = 1
ac dec 20 10 1g
let tv = -v(bpd)/v(bpl)
set voltage_plot = $curplot
alter @vpp[acmag] = 0
alter @ipp[acmag] = 1
ac dec 20 10 1g
let ti = -(1 + i(vpp))/i(vpp)
let tvc = {$voltage_plot}.tv
let t = (tvc*ti - 1)/(tvc + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
let fu = -1
meas ac fu when tmag=1 fall=1
meas ac tph_u find tph at=fu
let pm_p_deg = 180 + tph_u
let f0_p_mhz = fu/1e6
let loop_p_db = 20*log10(tmag[0])
print loop_p_db f0_p_mhz pm_p_deg
.endc
.end
