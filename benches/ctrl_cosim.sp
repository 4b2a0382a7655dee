kakvec_ctrl through d_cosim into kakvec_clkdrv, div 32

.include ../ip/kakvec_clkdrv.spice
.include ../ip/kakvec_chop.spice

vccd vccd 0 {vdd}
vdda vdda 0 {vdd}
vmid mid 0 {vdd/2}

* CLOCK
* A digital 10 MHz source adds no analog time point at its edges. A pulse
* source with 1 ns edges through an adc_bridge costs about 26 points a clk
* period (4655 points against 411 here). The rising edges fall on multiples of
* tclk and stand for the 50 % point of the bench clock edge.
.param tclk=100n
.csparam tclk={tclk}
aclk 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase=180 rise_delay=1e-12 fall_delay=1e-12

* PINS
* rst_n rises at 1 us with a 1 ns edge. div = 32, chop = 0, quad = 0,
* gain = 11, trim = 16.
vrst rst_n_pin 0 pwl(0 0 1u 0 1.001u {vdd})
apins [rst_n_pin 0 vccd 0 0 0 0 0 0 0 vccd vccd vccd 0 0 0 0]
+ [rst_n div6 div5 div4 div3 div2 div1 div0 chop quad gain1 gain0 trim4 trim3 trim2 trim1 trim0] pin_in
.model pin_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12

* LOGIC
* The delay stands for the clk-to-q of the output registers.
actrl [clk rst_n div6 div5 div4 div3 div2 div1 div0 chop quad gain1 gain0 trim4 trim3 trim2 trim1 trim0]
+ [ck_q ckin_q sync_q gsel3_q gsel2_q gsel1_q gsel0_q
+ tsel31_q tsel30_q tsel29_q tsel28_q tsel27_q tsel26_q tsel25_q tsel24_q
+ tsel23_q tsel22_q tsel21_q tsel20_q tsel19_q tsel18_q tsel17_q tsel16_q
+ tsel15_q tsel14_q tsel13_q tsel12_q tsel11_q tsel10_q tsel9_q tsel8_q
+ tsel7_q tsel6_q tsel5_q tsel4_q tsel3_q tsel2_q tsel1_q tsel0_q] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["kakvec_ctrl_cosim.vvp"] delay=0.4n

* OUTPUT BRIDGES
aout [ck_q ckin_q sync_q gsel3_q gsel2_q gsel1_q gsel0_q
+ tsel31_q tsel30_q tsel29_q tsel28_q tsel27_q tsel26_q tsel25_q tsel24_q
+ tsel23_q tsel22_q tsel21_q tsel20_q tsel19_q tsel18_q tsel17_q tsel16_q
+ tsel15_q tsel14_q tsel13_q tsel12_q tsel11_q tsel10_q tsel9_q tsel8_q
+ tsel7_q tsel6_q tsel5_q tsel4_q tsel3_q tsel2_q tsel1_q tsel0_q]
+ [ck ckin sync gsel3 gsel2 gsel1 gsel0
+ tsel31 tsel30 tsel29 tsel28 tsel27 tsel26 tsel25 tsel24
+ tsel23 tsel22 tsel21 tsel20 tsel19 tsel18 tsel17 tsel16
+ tsel15 tsel14 tsel13 tsel12 tsel11 tsel10 tsel9 tsel8
+ tsel7 tsel6 tsel5 tsel4 tsel3 tsel2 tsel1 tsel0] pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* CLOCK DRIVER AND ITS LOADS
xdrv vdda 0 ck ckin c1 c1b c2 c2b i1 i1b i2 i2b kakvec_clkdrv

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

rinp mid inp 1k
rinn mid inn 1k
xchop vdda 0 inp inn yl yr i1 i1b i2 i2b kakvec_chop
cyl yl 0 100f
cyr yr 0 100f


.control
* BUILD
* d_cosim opens the .vvp relative to the working directory of ngspice, not to
* this deck, so it is built there. It is removed first so that a failed build
* cannot leave an old copy in use.
shell rm -f kakvec_ctrl_cosim.vvp
shell iverilog -g2012 -o kakvec_ctrl_cosim.vvp $inputdir/../rtl/kakvec_ctrl_cosim.sv $inputdir/../rtl/kakvec_ctrl.sv

save v(ck) v(ckin) v(sync) v(c1) v(vccd) v(gsel3) v(gsel2) v(gsel1) v(gsel0) v(tsel17) v(tsel16) v(tsel15) v(tsel0) v(tsel31)
tran 1n 16u 0 2u
let half = v(vccd)[0] / 2

* PERIOD AND LATENCY
* A failed meas keeps the value it had, so each starts from an impossible time.
let ck_rise1 = -1
let ck_rise2 = -1
let sync_rise = -1
let c1_rise = -1
meas tran ck_rise1 when v(ck)=half rise=1
meas tran ck_rise2 when v(ck)=half rise=2
meas tran sync_rise when v(sync)=half rise=1
meas tran c1_rise when v(c1)=half rise=1
let ck_period_us = (ck_rise2 - ck_rise1) * 1e6
let clk_edge = tclk * floor(sync_rise / tclk)
let sync_delay_ns = (sync_rise - clk_edge) * 1e9
let c1_delay_ns = (c1_rise - clk_edge) * 1e9

* STATIC SELECTS
* gain = 11 and trim = 16 select gsel3 and tsel16 alone.
let last = length(time) - 1
let select_errors = 0
if v(gsel3)[last] < half
  let select_errors = select_errors + 1
end
if v(tsel16)[last] < half
  let select_errors = select_errors + 1
end
if v(gsel0)[last] > half
  let select_errors = select_errors + 1
end
if v(gsel1)[last] > half
  let select_errors = select_errors + 1
end
if v(gsel2)[last] > half
  let select_errors = select_errors + 1
end
if v(tsel0)[last] > half
  let select_errors = select_errors + 1
end
if v(tsel15)[last] > half
  let select_errors = select_errors + 1
end
if v(tsel17)[last] > half
  let select_errors = select_errors + 1
end
if v(tsel31)[last] > half
  let select_errors = select_errors + 1
end

let time_points = length(time)
print ck_period_us sync_delay_ns c1_delay_ns select_errors time_points
.endc

.end
