* kakvec_ctrl as XSPICE gates, with the bench clock, its pins and the bridges into the macro

.param div=32 chop=0 gainbits=3 code=16 trst=10u tquad=1 tclk=100n
.param vccd={vdd}
.csparam tclk={tclk} vccd={vccd}

.include ../build/ctrl/kakvec_ctrl.spice
.include gates.inc

* CLOCK
* A digital oscillator adds no analog time point at its edges. Its rising edges
* fall on multiples of tclk and stand for the 50 % point of the bench clock.
aclk 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5
+ init_phase=180 rise_delay=1e-12 fall_delay=1e-12

* PINS
* quad rises at tquad, which the logic takes at the next wrap.
vrst rst_n_pin 0 pwl(0 0 {trst} 0 {trst+1n} {vccd})
vquad quad_pin 0 pwl(0 0 {tquad} 0 {tquad+1n} {vccd})
vdiv6 div6_pin 0 {(floor(div/64)-2*floor(div/128))*vccd}
vdiv5 div5_pin 0 {(floor(div/32)-2*floor(div/64))*vccd}
vdiv4 div4_pin 0 {(floor(div/16)-2*floor(div/32))*vccd}
vdiv3 div3_pin 0 {(floor(div/8)-2*floor(div/16))*vccd}
vdiv2 div2_pin 0 {(floor(div/4)-2*floor(div/8))*vccd}
vdiv1 div1_pin 0 {(floor(div/2)-2*floor(div/4))*vccd}
vdiv0 div0_pin 0 {(div-2*floor(div/2))*vccd}
vchop chop_pin 0 {chop*vccd}
vgain1 gain1_pin 0 {(floor(gainbits/2))*vccd}
vgain0 gain0_pin 0 {(gainbits-2*floor(gainbits/2))*vccd}
vtrim4 trim4_pin 0 {(floor(code/16)-2*floor(code/32))*vccd}
vtrim3 trim3_pin 0 {(floor(code/8)-2*floor(code/16))*vccd}
vtrim2 trim2_pin 0 {(floor(code/4)-2*floor(code/8))*vccd}
vtrim1 trim1_pin 0 {(floor(code/2)-2*floor(code/4))*vccd}
vtrim0 trim0_pin 0 {(code-2*floor(code/2))*vccd}
apins [rst_n_pin div6_pin div5_pin div4_pin div3_pin div2_pin div1_pin div0_pin chop_pin quad_pin
+ gain1_pin gain0_pin trim4_pin trim3_pin trim2_pin trim1_pin trim0_pin]
+ [rst_n div6 div5 div4 div3 div2 div1 div0 chop quad gain1 gain0 trim4 trim3 trim2 trim1 trim0] pin_in
.model pin_in adc_bridge in_low={0.4*vccd} in_high={0.6*vccd} rise_delay=1e-12 fall_delay=1e-12

* LOGIC
* The gate netlist from Yosys on XSPICE cells, whose state ngspice backs up with
* a rejected analog step. d_cosim cannot, and counts a clk edge twice there.
xctrl clk rst_n div6 div5 div4 div3 div2 div1 div0 chop quad gain1 gain0 trim4 trim3 trim2 trim1 trim0
+ ck_q ckin_q sync_q gsel3_q gsel2_q gsel1_q gsel0_q
+ tsel31_q tsel30_q tsel29_q tsel28_q tsel27_q tsel26_q tsel25_q tsel24_q
+ tsel23_q tsel22_q tsel21_q tsel20_q tsel19_q tsel18_q tsel17_q tsel16_q
+ tsel15_q tsel14_q tsel13_q tsel12_q tsel11_q tsel10_q tsel9_q tsel8_q
+ tsel7_q tsel6_q tsel5_q tsel4_q tsel3_q tsel2_q tsel1_q tsel0_q kakvec_ctrl

* OUTPUT BRIDGES
aout [ck_q ckin_q sync_q gsel3_q gsel2_q gsel1_q gsel0_q
+ tsel31_q tsel30_q tsel29_q tsel28_q tsel27_q tsel26_q tsel25_q tsel24_q
+ tsel23_q tsel22_q tsel21_q tsel20_q tsel19_q tsel18_q tsel17_q tsel16_q
+ tsel15_q tsel14_q tsel13_q tsel12_q tsel11_q tsel10_q tsel9_q tsel8_q
+ tsel7_q tsel6_q tsel5_q tsel4_q tsel3_q tsel2_q tsel1_q tsel0_q]
+ [ck ckin sync gsel40 gsel20 gsel12 gsel1
+ tsel31 tsel30 tsel29 tsel28 tsel27 tsel26 tsel25 tsel24
+ tsel23 tsel22 tsel21 tsel20 tsel19 tsel18 tsel17 tsel16
+ tsel15 tsel14 tsel13 tsel12 tsel11 tsel10 tsel9 tsel8
+ tsel7 tsel6 tsel5 tsel4 tsel3 tsel2 tsel1 tsel0] pin_out
.model pin_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=1n t_fall=1n
