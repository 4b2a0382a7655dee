kakvec_clkdrv phase timing and supply current at 20 kHz

.include ../ip/kakvec_clkdrv.spice
.include ../ip/kakvec_chop.spice

* The driver has its own supply source so that its current is measured alone.
vdd vddd 0 {vdd}
vdda vdda 0 {vdd}
vmid mid 0 {vdd/2}

* INPUTS
* ck and ckin rise at 5 us and fall at 30 us (chopper mode, 20 kHz). They swing
* to the logic supply, which a .param vccd after this line can set apart from vdd.
.param vccd={vdd}
vck ck 0 pulse(0 {vccd} 5u 1n 1n 25u 50u)
vckin ckin 0 pulse(0 {vccd} 5u 1n 1n 25u 50u)

xdrv vddd 0 ck ckin c1 c1b c2 c2b i1 i1b i2 i2b kakvec_clkdrv

* S1 TO S4 GATES
* Eight pass gates a phase, nfet W=2 and pfet W=4, channels held at mid-supply.
.subckt switch_gates vdda vssa mid c cb
xna mid c mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid c mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc mid c mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd mid c mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne mid c mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf mid c mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xng mid c mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh mid c mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa mid cb mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb mid cb mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc mid cb mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd mid cb mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe mid cb mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf mid cb mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg mid cb mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph mid cb mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends switch_gates

xgates1 vdda 0 mid c1 c1b switch_gates
xgates2 vdda 0 mid c2 c2b switch_gates

* S_IN
* Inputs from 1 kOhm sources at mid-supply, outputs into the OTA gates.
rinp mid inp 1k
rinn mid inn 1k
xchop vdda 0 inp inn yl yr i1 i1b i2 i2b kakvec_chop
cyl yl 0 100f
cyr yr 0 100f

* reltol=1e-4 resolves the edges to about 20 ps without a small tmax.
.option reltol=1e-4

.control
set num_threads=1
save v(ck) v(c1) v(c1b) v(c2) v(c2b) v(i1) v(i1b) v(i2) v(i2b) i(vdd) v(vddd)
tran 0.1n 55u 0 1u
let half = v(vddd)[0] / 2

* S1 TO S4, MAKE BEFORE BREAK
meas tran c1_on_r when v(c1)=half rise=1
meas tran c2_off_r when v(c2)=half fall=1
meas tran c1b_on_r when v(c1b)=half fall=1
meas tran c2b_off_r when v(c2b)=half rise=1
meas tran c2_on_f when v(c2)=half rise=1
meas tran c1_off_f when v(c1)=half fall=1
meas tran c2b_on_f when v(c2b)=half fall=1
meas tran c1b_off_f when v(c1b)=half rise=1

* S_IN, BREAK BEFORE MAKE
meas tran i2_off_r when v(i2)=half fall=1
meas tran i1_on_r when v(i1)=half rise=1
meas tran i2b_off_r when v(i2b)=half rise=1
meas tran i1b_on_r when v(i1b)=half fall=1
meas tran i1_off_f when v(i1)=half fall=1
meas tran i2_on_f when v(i2)=half rise=1
meas tran i1b_off_f when v(i1b)=half rise=1
meas tran i2b_on_f when v(i2b)=half fall=1

meas tran idd_avg avg i(vdd) from=2u to=52u
meas tran ck_high_v max v(ck)

let overlap_n_rise_ns = (c2_off_r - c1_on_r) * 1e9
let overlap_p_rise_ns = (c2b_off_r - c1b_on_r) * 1e9
let overlap_n_fall_ns = (c1_off_f - c2_on_f) * 1e9
let overlap_p_fall_ns = (c1b_off_f - c2b_on_f) * 1e9
let gap_n_rise_ns = (i1_on_r - i2_off_r) * 1e9
let gap_p_rise_ns = (i1b_on_r - i2b_off_r) * 1e9
let gap_n_fall_ns = (i2_on_f - i1_off_f) * 1e9
let gap_p_fall_ns = (i2b_on_f - i1b_off_f) * 1e9
let idd_ua = -idd_avg * 1e6
let time_points = length(time)
print overlap_n_rise_ns overlap_p_rise_ns overlap_n_fall_ns overlap_p_fall_ns
print gap_n_rise_ns gap_p_rise_ns gap_n_fall_ns gap_p_fall_ns
print idd_ua time_points ck_high_v
.endc

.end
