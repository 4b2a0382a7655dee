* UNIT RESISTOR
* Every resistor of R1, R2, the tap strings and the degeneration is this one unit, because
* the kit's head resistance has no temperature coefficient and the ratios must hold.
.subckt kakvec_runit a b vssa
Xr a b vssa sky130_fd_pr__res_high_po_2p85 l=2.8 $ 448 Ohm, the kit's fixed-width device, R1 of 2.7 kOhm at gain 40 for a 2 MHz output pole
.ends kakvec_runit

.subckt kakvec_r3 a b vssa
X0 a n1 vssa kakvec_runit
X1 n1 n2 vssa kakvec_runit
X2 n2 b vssa kakvec_runit
.ends kakvec_r3

.subckt kakvec_r4 a b vssa
X0 a n1 vssa kakvec_runit
X1 n1 n2 vssa kakvec_runit
X2 n2 n3 vssa kakvec_runit
X3 n3 b vssa kakvec_runit
.ends kakvec_r4

.subckt kakvec_r5 a b vssa
X0 a n1 vssa kakvec_runit
X1 n1 n2 vssa kakvec_runit
X2 n2 n3 vssa kakvec_runit
X3 n3 n4 vssa kakvec_runit
X4 n4 b vssa kakvec_runit
.ends kakvec_r5

.subckt kakvec_r7 a b vssa
X0 a n1 vssa kakvec_r3
X1 n1 b vssa kakvec_r4
.ends kakvec_r7

.subckt kakvec_r10 a b vssa
X0 a n1 vssa kakvec_r5
X1 n1 b vssa kakvec_r5
.ends kakvec_r10

* PASS GATES
.subckt kakvec_pass1 a b en enb vdda vssa
Xn a en b vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for equal charge
.ends kakvec_pass1

.subckt kakvec_pass10 a b en enb vdda vssa
Xn a en b vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ force switch, carries the X current
Xp a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends kakvec_pass10

* TAP CELL
* An output tap carries only the load current, so a small gate does. Each cell has its
* own select inverter.
.subckt kakvec_tap node out sel vdda vssa
Xin selb sel vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xip selb sel vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn node sel out vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp node selb out vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kakvec_tap

* BOOSTERS
.subckt kakvec_booster_n vdda vssa fb ref out bias
Xm1 out fb t vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ thick oxide keeps it saturated
Xm2 d ref t vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm3 out d vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long load, diode level near the M22 gate
Xm4 d d vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb out vdda sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ unity gain near 8 MHz
Xm5 t bias vssa vssa sky130_fd_pr__nfet_01v8 w=14.4 l=16 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 3 uA
.ends kakvec_booster_n

.subckt kakvec_booster_p vdda vssa fb ref out biasn biasp
Xm6 vssa fb fs vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift into the nfet pair
Xm7 fs biasp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
Xm1 out fs t vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ saturated by the follower shift
Xm2 d ref t vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm3 out d vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm4 d d vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for pair headroom at ss_cold
Xcb out vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ unity gain near 8 MHz
Xm5 t biasn vssa vssa sky130_fd_pr__nfet_01v8 w=14.4 l=16 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 3 uA
.ends kakvec_booster_p

* BOOSTER SWAP
* S3 (or S4) for one booster: its sense input follows the cascode source that carries its
* own side's copy, and its output drives that cascode's gate, straight on c1, crossed on c2.
.subckt kakvec_swap_n sense out src_own src_other gate_own gate_other c1 c1b c2 c2b vdda vssa
Xa sense c1b src_own vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense only, no current
Xb sense c2b src_other vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc out gate_own c1 c1b vdda vssa kakvec_pass1
Xd out gate_other c2 c2b vdda vssa kakvec_pass1
.ends kakvec_swap_n

.subckt kakvec_swap_p sense out src_own src_other gate_own gate_other c1 c1b c2 c2b vdda vssa
Xa sense c1 src_own vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense only, no current
Xb sense c2 src_other vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc out gate_own c1 c1b vdda vssa kakvec_pass1
Xd out gate_other c2 c2b vdda vssa kakvec_pass1
.ends kakvec_swap_p

* CORE
.subckt kakvec_core vdda vssa gl gr g2l g2r xl xr r1mid sl sr outp outn cm vcmfb ibn ibp c1 c1b c2 c2b gsel1 gsel12 gsel20 gsel40
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15
+ tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31

* BIAS INPUTS
Xmnb ibn ibn vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 5 uA, density of M3
Xmpb ibp ibp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA, low overdrive for the A_P tails

* PFET CASCODE BIAS
* Mtop and Mcr copy M1 with its degeneration and M11 at a sixth of the current, so the M1
* drain tracks the gate level over corners and M1 stays out of triode.
Xrtop vdda tops vssa sky130_fd_pr__res_high_po_0p35 l=16.4 $ 18.8 kOhm, six times the M1 degeneration
Xmtop m1rep vbpc tops vdda sky130_fd_pr__pfet_01v8_lvt w=2.86 l=1.4 ad=0.8294 as=0.8294 pd=6.3 ps=6.3 $ below the density match for M1 headroom
Xmcr vbpc vbpc m1rep m1rep sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ M11 at a sixth of the current
Xmcrs vbpc ibn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2.5 uA

* NFET CASCODE BIAS AND VREFP
* The same replica on the n side puts vrefp on the M3 drain, so M4 sees the M3 drain voltage.
Xmbot vrefp vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ narrow for M3 headroom
Xmcn vbnc vbnc vrefp vssa sky130_fd_pr__nfet_01v8_lvt w=13.33 l=2 ad=3.866 as=3.866 pd=27.24 ps=27.24 $ M33 at a sixth of the current
Xmcns vbnc ibp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA

* A_P REFERENCE FOLLOWER
Xmfr vssa vrefp fref vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shifts vrefp up into the nfet pairs
Xmfrs fref ibp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA

* COPY PAIRS
* M1 and M2 each stand on seven units of degeneration (50 mV at 15 uA). It cuts both the
* small-signal copy error that a threshold step leaves and its drift with temperature, and
* the resistor match that takes its place has no temperature term, so the trim holds it.
Xrs1l vdda m1sl vssa kakvec_r7
Xm1l m1dl gl m1sl vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ short for a light gate node, W/L 21 keeps the gate 0.5 V below vdda at ff_hot
Xrs2l vdda m2sl vssa kakvec_r7
Xm2l m2dl g2l m2sl vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ copy of M1
Xrs1r vdda m1sr vssa kakvec_r7
Xm1r m1dr gr m1sr vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ copy of M1
Xrs2r vdda m2sr vssa kakvec_r7
Xm2r m2dr g2r m2sr vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ copy of M1

* X BRANCHES
Xmdpl m1dl vssa csl vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the S1 drop
Xm11l xl vbpc csl csl sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion
Xm33l xl vbnc nsl vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ L=2 for X-side output resistance
Xmdnl nsl vdda m3dl vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the S2 drop
Xm3l m3dl ibn vssa vssa sky130_fd_pr__nfet_01v8 w=72 l=16 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ L=16 for flicker, 15 uA
Xmdpr m1dr vssa csr vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the S1 drop
Xm11r xr vbpc csr csr sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion
Xm33r xr vbnc nsr vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ L=2 for X-side output resistance
Xmdnr nsr vdda m3dr vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the S2 drop
Xm3r m3dr ibn vssa vssa sky130_fd_pr__nfet_01v8 w=72 l=16 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ L=16 for flicker, 15 uA

* OUTPUT BRANCHES
Xm22l zl g22l pl pl sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion, wide for the Z swing
Xm44l zl g44l nl vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion
Xm4al m4dl ibn vssa vssa sky130_fd_pr__nfet_01v8 w=68 l=16 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 14.1 uA
Xm4bl m4dl vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the CMFB diode, long for flicker
Xm22r zr g22r pr pr sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ weak inversion
Xm44r zr g44r nr vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion
Xm4ar m4dr ibn vssa vssa sky130_fd_pr__nfet_01v8 w=68 l=16 ad=19.72 as=19.72 pd=136.58 ps=136.58 $ 14.1 uA
Xm4br m4dr vcmfb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the CMFB diode, long for flicker

* S1, M2 DRAINS TO THE M22 SOURCES
Xs1al m2dl c1b pl vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, 13 mV drop for M2 headroom at full swing
Xs1bl m2dl c2b pr vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xs1ar m2dr c1b pr vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xs1br m2dr c2b pl vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S2, M4 DRAINS TO THE M44 SOURCES
Xs2al m4dl c1 nl vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2bl m4dl c2 nr vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2ar m4dr c1 nr vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2br m4dr c2 nl vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S3 AND S4 WITH THE BOOSTERS
* A_N takes the M11 source of the side whose M2 it serves as its reference, so the M2 drain
* follows the M1 drain with the signal.
Xs3l sanl ganl pl pr g22l g22r c1 c1b c2 c2b vdda vssa kakvec_swap_n
Xs3r sanr ganr pr pl g22r g22l c1 c1b c2 c2b vdda vssa kakvec_swap_n
Xs4l sapl gapl nl nr g44l g44r c1 c1b c2 c2b vdda vssa kakvec_swap_p
Xs4r sapr gapr nr nl g44r g44l c1 c1b c2 c2b vdda vssa kakvec_swap_p
Xanl vdda vssa sanl csl ganl ibn kakvec_booster_n
Xanr vdda vssa sanr csr ganr ibn kakvec_booster_n
Xapl vdda vssa sapl fref gapl ibn ibp kakvec_booster_p
Xapr vdda vssa sapr fref gapr ibn ibp kakvec_booster_p

* R1 STRING
* Six units between the gain-40 taps, then 3, 4 and 110 more a side for gains 20, 12 and 1.
* The centre carries the X common mode only.
Xr1cl t40l r1mid vssa kakvec_r3
Xr1cr r1mid t40r vssa kakvec_r3
Xr1l20 t40l t20l vssa kakvec_r3
Xr1r20 t40r t20r vssa kakvec_r3
Xr1l12 t20l t12l vssa kakvec_r4
Xr1r12 t20r t12r vssa kakvec_r4
Xr1l1a t12l r1l1 vssa kakvec_r10
Xr1l1b r1l1 r1l2 vssa kakvec_r10
Xr1l1c r1l2 r1l3 vssa kakvec_r10
Xr1l1d r1l3 r1l4 vssa kakvec_r10
Xr1l1e r1l4 r1l5 vssa kakvec_r10
Xr1l1f r1l5 r1l6 vssa kakvec_r10
Xr1l1g r1l6 r1l7 vssa kakvec_r10
Xr1l1h r1l7 r1l8 vssa kakvec_r10
Xr1l1i r1l8 r1l9 vssa kakvec_r10
Xr1l1j r1l9 r1l10 vssa kakvec_r10
Xr1l1k r1l10 t1l vssa kakvec_r10
Xr1r1a t12r r1r1 vssa kakvec_r10
Xr1r1b r1r1 r1r2 vssa kakvec_r10
Xr1r1c r1r2 r1r3 vssa kakvec_r10
Xr1r1d r1r3 r1r4 vssa kakvec_r10
Xr1r1e r1r4 r1r5 vssa kakvec_r10
Xr1r1f r1r5 r1r6 vssa kakvec_r10
Xr1r1g r1r6 r1r7 vssa kakvec_r10
Xr1r1h r1r7 r1r8 vssa kakvec_r10
Xr1r1i r1r8 r1r9 vssa kakvec_r10
Xr1r1j r1r9 r1r10 vssa kakvec_r10
Xr1r1k r1r10 t1r vssa kakvec_r10

* FORCE AND SENSE SWITCHES
* The force switch carries the X current into its tap and the sense switch returns the
* tap voltage to the OTA, so no switch resistance sits inside R1.
Xf40l xl t40l gsel40 gsel40b vdda vssa kakvec_pass10
Xf40r xr t40r gsel40 gsel40b vdda vssa kakvec_pass10
Xf20l xl t20l gsel20 gsel20b vdda vssa kakvec_pass10
Xf20r xr t20r gsel20 gsel20b vdda vssa kakvec_pass10
Xf12l xl t12l gsel12 gsel12b vdda vssa kakvec_pass10
Xf12r xr t12r gsel12 gsel12b vdda vssa kakvec_pass10
Xf1l xl t1l gsel1 gsel1b vdda vssa kakvec_pass10
Xf1r xr t1r gsel1 gsel1b vdda vssa kakvec_pass10
Xe40l t40l sl gsel40 gsel40b vdda vssa kakvec_pass1
Xe40r t40r sr gsel40 gsel40b vdda vssa kakvec_pass1
Xe20l t20l sl gsel20 gsel20b vdda vssa kakvec_pass1
Xe20r t20r sr gsel20 gsel20b vdda vssa kakvec_pass1
Xe12l t12l sl gsel12 gsel12b vdda vssa kakvec_pass1
Xe12r t12r sr gsel12 gsel12b vdda vssa kakvec_pass1
Xe1l t1l sl gsel1 gsel1b vdda vssa kakvec_pass1
Xe1r t1r sr gsel1 gsel1b vdda vssa kakvec_pass1

* R2 STRING
* 115 units from cm to the trim section a side, which puts the typical part near code 16.
* The section is 15 units beside a 35-unit tap string, 0.3 unit a tap, and its outer end
* is the Z node.
Xr2la cm r2l1 vssa kakvec_r10
Xr2lb r2l1 r2l2 vssa kakvec_r10
Xr2lc r2l2 r2l3 vssa kakvec_r10
Xr2ld r2l3 r2l4 vssa kakvec_r10
Xr2le r2l4 r2l5 vssa kakvec_r10
Xr2lf r2l5 r2l6 vssa kakvec_r10
Xr2lg r2l6 r2l7 vssa kakvec_r10
Xr2lh r2l7 r2l8 vssa kakvec_r10
Xr2li r2l8 r2l9 vssa kakvec_r10
Xr2lj r2l9 r2l10 vssa kakvec_r10
Xr2lk r2l10 r2l11 vssa kakvec_r10
Xr2ll r2l11 til vssa kakvec_r5
Xr2ls til r2lx vssa kakvec_r10
Xr2lt r2lx zl vssa kakvec_r5
Xr2ra cm r2r1 vssa kakvec_r10
Xr2rb r2r1 r2r2 vssa kakvec_r10
Xr2rc r2r2 r2r3 vssa kakvec_r10
Xr2rd r2r3 r2r4 vssa kakvec_r10
Xr2re r2r4 r2r5 vssa kakvec_r10
Xr2rf r2r5 r2r6 vssa kakvec_r10
Xr2rg r2r6 r2r7 vssa kakvec_r10
Xr2rh r2r7 r2r8 vssa kakvec_r10
Xr2ri r2r8 r2r9 vssa kakvec_r10
Xr2rj r2r9 r2r10 vssa kakvec_r10
Xr2rk r2r10 r2r11 vssa kakvec_r10
Xr2rl r2r11 tir vssa kakvec_r5
Xr2rs tir r2rx vssa kakvec_r10
Xr2rt r2rx zr vssa kakvec_r5

* TRIM TAPS, L SIDE
* Code c selects tap c + 4, so codes 0 to 31 step the gain by about 0.25 % each.
Xr2tl0 til tpl1 vssa kakvec_runit
Xr2tl1 tpl1 tpl2 vssa kakvec_runit
Xr2tl2 tpl2 tpl3 vssa kakvec_runit
Xr2tl3 tpl3 tpl4 vssa kakvec_runit
Xr2tl4 tpl4 tpl5 vssa kakvec_runit
Xr2tl5 tpl5 tpl6 vssa kakvec_runit
Xr2tl6 tpl6 tpl7 vssa kakvec_runit
Xr2tl7 tpl7 tpl8 vssa kakvec_runit
Xr2tl8 tpl8 tpl9 vssa kakvec_runit
Xr2tl9 tpl9 tpl10 vssa kakvec_runit
Xr2tl10 tpl10 tpl11 vssa kakvec_runit
Xr2tl11 tpl11 tpl12 vssa kakvec_runit
Xr2tl12 tpl12 tpl13 vssa kakvec_runit
Xr2tl13 tpl13 tpl14 vssa kakvec_runit
Xr2tl14 tpl14 tpl15 vssa kakvec_runit
Xr2tl15 tpl15 tpl16 vssa kakvec_runit
Xr2tl16 tpl16 tpl17 vssa kakvec_runit
Xr2tl17 tpl17 tpl18 vssa kakvec_runit
Xr2tl18 tpl18 tpl19 vssa kakvec_runit
Xr2tl19 tpl19 tpl20 vssa kakvec_runit
Xr2tl20 tpl20 tpl21 vssa kakvec_runit
Xr2tl21 tpl21 tpl22 vssa kakvec_runit
Xr2tl22 tpl22 tpl23 vssa kakvec_runit
Xr2tl23 tpl23 tpl24 vssa kakvec_runit
Xr2tl24 tpl24 tpl25 vssa kakvec_runit
Xr2tl25 tpl25 tpl26 vssa kakvec_runit
Xr2tl26 tpl26 tpl27 vssa kakvec_runit
Xr2tl27 tpl27 tpl28 vssa kakvec_runit
Xr2tl28 tpl28 tpl29 vssa kakvec_runit
Xr2tl29 tpl29 tpl30 vssa kakvec_runit
Xr2tl30 tpl30 tpl31 vssa kakvec_runit
Xr2tl31 tpl31 tpl32 vssa kakvec_runit
Xr2tl32 tpl32 tpl33 vssa kakvec_runit
Xr2tl33 tpl33 tpl34 vssa kakvec_runit
Xr2tl34 tpl34 zl vssa kakvec_runit
Xt0l tpl4 outp tsel0 vdda vssa kakvec_tap
Xt1l tpl5 outp tsel1 vdda vssa kakvec_tap
Xt2l tpl6 outp tsel2 vdda vssa kakvec_tap
Xt3l tpl7 outp tsel3 vdda vssa kakvec_tap
Xt4l tpl8 outp tsel4 vdda vssa kakvec_tap
Xt5l tpl9 outp tsel5 vdda vssa kakvec_tap
Xt6l tpl10 outp tsel6 vdda vssa kakvec_tap
Xt7l tpl11 outp tsel7 vdda vssa kakvec_tap
Xt8l tpl12 outp tsel8 vdda vssa kakvec_tap
Xt9l tpl13 outp tsel9 vdda vssa kakvec_tap
Xt10l tpl14 outp tsel10 vdda vssa kakvec_tap
Xt11l tpl15 outp tsel11 vdda vssa kakvec_tap
Xt12l tpl16 outp tsel12 vdda vssa kakvec_tap
Xt13l tpl17 outp tsel13 vdda vssa kakvec_tap
Xt14l tpl18 outp tsel14 vdda vssa kakvec_tap
Xt15l tpl19 outp tsel15 vdda vssa kakvec_tap
Xt16l tpl20 outp tsel16 vdda vssa kakvec_tap
Xt17l tpl21 outp tsel17 vdda vssa kakvec_tap
Xt18l tpl22 outp tsel18 vdda vssa kakvec_tap
Xt19l tpl23 outp tsel19 vdda vssa kakvec_tap
Xt20l tpl24 outp tsel20 vdda vssa kakvec_tap
Xt21l tpl25 outp tsel21 vdda vssa kakvec_tap
Xt22l tpl26 outp tsel22 vdda vssa kakvec_tap
Xt23l tpl27 outp tsel23 vdda vssa kakvec_tap
Xt24l tpl28 outp tsel24 vdda vssa kakvec_tap
Xt25l tpl29 outp tsel25 vdda vssa kakvec_tap
Xt26l tpl30 outp tsel26 vdda vssa kakvec_tap
Xt27l tpl31 outp tsel27 vdda vssa kakvec_tap
Xt28l tpl32 outp tsel28 vdda vssa kakvec_tap
Xt29l tpl33 outp tsel29 vdda vssa kakvec_tap
Xt30l tpl34 outp tsel30 vdda vssa kakvec_tap
Xt31l zl outp tsel31 vdda vssa kakvec_tap

* TRIM TAPS, R SIDE
Xr2tr0 tir tpr1 vssa kakvec_runit
Xr2tr1 tpr1 tpr2 vssa kakvec_runit
Xr2tr2 tpr2 tpr3 vssa kakvec_runit
Xr2tr3 tpr3 tpr4 vssa kakvec_runit
Xr2tr4 tpr4 tpr5 vssa kakvec_runit
Xr2tr5 tpr5 tpr6 vssa kakvec_runit
Xr2tr6 tpr6 tpr7 vssa kakvec_runit
Xr2tr7 tpr7 tpr8 vssa kakvec_runit
Xr2tr8 tpr8 tpr9 vssa kakvec_runit
Xr2tr9 tpr9 tpr10 vssa kakvec_runit
Xr2tr10 tpr10 tpr11 vssa kakvec_runit
Xr2tr11 tpr11 tpr12 vssa kakvec_runit
Xr2tr12 tpr12 tpr13 vssa kakvec_runit
Xr2tr13 tpr13 tpr14 vssa kakvec_runit
Xr2tr14 tpr14 tpr15 vssa kakvec_runit
Xr2tr15 tpr15 tpr16 vssa kakvec_runit
Xr2tr16 tpr16 tpr17 vssa kakvec_runit
Xr2tr17 tpr17 tpr18 vssa kakvec_runit
Xr2tr18 tpr18 tpr19 vssa kakvec_runit
Xr2tr19 tpr19 tpr20 vssa kakvec_runit
Xr2tr20 tpr20 tpr21 vssa kakvec_runit
Xr2tr21 tpr21 tpr22 vssa kakvec_runit
Xr2tr22 tpr22 tpr23 vssa kakvec_runit
Xr2tr23 tpr23 tpr24 vssa kakvec_runit
Xr2tr24 tpr24 tpr25 vssa kakvec_runit
Xr2tr25 tpr25 tpr26 vssa kakvec_runit
Xr2tr26 tpr26 tpr27 vssa kakvec_runit
Xr2tr27 tpr27 tpr28 vssa kakvec_runit
Xr2tr28 tpr28 tpr29 vssa kakvec_runit
Xr2tr29 tpr29 tpr30 vssa kakvec_runit
Xr2tr30 tpr30 tpr31 vssa kakvec_runit
Xr2tr31 tpr31 tpr32 vssa kakvec_runit
Xr2tr32 tpr32 tpr33 vssa kakvec_runit
Xr2tr33 tpr33 tpr34 vssa kakvec_runit
Xr2tr34 tpr34 zr vssa kakvec_runit
Xt0r tpr4 outn tsel0 vdda vssa kakvec_tap
Xt1r tpr5 outn tsel1 vdda vssa kakvec_tap
Xt2r tpr6 outn tsel2 vdda vssa kakvec_tap
Xt3r tpr7 outn tsel3 vdda vssa kakvec_tap
Xt4r tpr8 outn tsel4 vdda vssa kakvec_tap
Xt5r tpr9 outn tsel5 vdda vssa kakvec_tap
Xt6r tpr10 outn tsel6 vdda vssa kakvec_tap
Xt7r tpr11 outn tsel7 vdda vssa kakvec_tap
Xt8r tpr12 outn tsel8 vdda vssa kakvec_tap
Xt9r tpr13 outn tsel9 vdda vssa kakvec_tap
Xt10r tpr14 outn tsel10 vdda vssa kakvec_tap
Xt11r tpr15 outn tsel11 vdda vssa kakvec_tap
Xt12r tpr16 outn tsel12 vdda vssa kakvec_tap
Xt13r tpr17 outn tsel13 vdda vssa kakvec_tap
Xt14r tpr18 outn tsel14 vdda vssa kakvec_tap
Xt15r tpr19 outn tsel15 vdda vssa kakvec_tap
Xt16r tpr20 outn tsel16 vdda vssa kakvec_tap
Xt17r tpr21 outn tsel17 vdda vssa kakvec_tap
Xt18r tpr22 outn tsel18 vdda vssa kakvec_tap
Xt19r tpr23 outn tsel19 vdda vssa kakvec_tap
Xt20r tpr24 outn tsel20 vdda vssa kakvec_tap
Xt21r tpr25 outn tsel21 vdda vssa kakvec_tap
Xt22r tpr26 outn tsel22 vdda vssa kakvec_tap
Xt23r tpr27 outn tsel23 vdda vssa kakvec_tap
Xt24r tpr28 outn tsel24 vdda vssa kakvec_tap
Xt25r tpr29 outn tsel25 vdda vssa kakvec_tap
Xt26r tpr30 outn tsel26 vdda vssa kakvec_tap
Xt27r tpr31 outn tsel27 vdda vssa kakvec_tap
Xt28r tpr32 outn tsel28 vdda vssa kakvec_tap
Xt29r tpr33 outn tsel29 vdda vssa kakvec_tap
Xt30r tpr34 outn tsel30 vdda vssa kakvec_tap
Xt31r zr outn tsel31 vdda vssa kakvec_tap

* GAIN SELECT INVERTERS
Xig1n gsel1b gsel1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xig1p gsel1b gsel1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xig12n gsel12b gsel12 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xig12p gsel12b gsel12 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xig20n gsel20b gsel20 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xig20p gsel20b gsel20 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xig40n gsel40b gsel40 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xig40p gsel40b gsel40 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMMY UNITS
* Two shorted units close each end of the R1, R2 and degeneration arrays.
Xdr1a vssa vssa vssa kakvec_runit
Xdr1b vssa vssa vssa kakvec_runit
Xdr1c vssa vssa vssa kakvec_runit
Xdr1d vssa vssa vssa kakvec_runit
Xdr2a vssa vssa vssa kakvec_runit
Xdr2b vssa vssa vssa kakvec_runit
Xdr2c vssa vssa vssa kakvec_runit
Xdr2d vssa vssa vssa kakvec_runit
Xdrsa vssa vssa vssa kakvec_runit
Xdrsb vssa vssa vssa kakvec_runit
Xdrsc vssa vssa vssa kakvec_runit
Xdrsd vssa vssa vssa kakvec_runit

.ends kakvec_core
