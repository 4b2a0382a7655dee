* Start-up from a 10 us supply ramp, chopper mode at 20 kHz, 10 mV in, whole macro with its logic

.include macro.inc
.include logic.inc
.include ../ip/kakvec_amp.spice
.param div=125 chop=1 trst=5u tramp=10u amp=10m
.param tchop={4*div*tclk} tref={trst+tclk}
* The run reaches 160 us after the ramp, so a settling time past the 100 us limit still shows.
.param tstop={tref+(floor((tramp+160u-tref)/tchop)+1)*tchop+10*tclk}
.csparam vdd={vdd} div={div} trst={trst} tramp={tramp} amp={amp}

* SUPPLY RAMP
vdda vdda 0 pwl(0 0 {tramp} {vdd})

* INPUT
vsp sp 0 {vcm+amp/2}
vsn sn 0 {vcm-amp/2}

* 100 ns steps read the settling time within 2 ns of 50 ns at ss_cold.
.tran 100n {tstop}

.control
set num_threads=1
set numdgt=10
save v(outp) v(outn) v(ck) v(sync)
run

* FOR THE POST SCRIPT
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt v(outp) v(outn) v(ck) v(sync)
let bench_tclk = tclk
let bench_vdd = vdd
let bench_vccd = vccd
let bench_div = div
let bench_trst = trst
let bench_tramp = tramp
let bench_amp = amp
print bench_tclk bench_vdd bench_vccd bench_div bench_trst bench_tramp bench_amp > macro_params.txt
.endc
.end
