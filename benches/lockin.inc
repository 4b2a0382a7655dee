* Whole-macro run from power-up in lock-in mode, chopping at 20 kHz with the sine passing through

* One chop period of settling gave the same top_250k magnitude and phase error as two at ss_cold.
.param div=125 chop=1 amp=10m phase=30 tramp=2u nsettle=1
.param tchop={4*div*tclk} tref={trst+tclk}
.param tstart={tref+nsettle*tchop} tstop={tstart+nwin*tchop+10*tclk}
.csparam vdd={vdd} tmax={tmax} div={div} fsig={fsig} amp={amp} phase={phase} trst={trst} nsettle={nsettle} nwin={nwin}

* SUPPLY FROM POWER-UP
vdda vdda 0 pwl(0 0 {tramp} {vdd})

* SINE
* t = 0 of the test phase is tref, the clk edge of the first sync after reset.
vsp sp 0 sin({vcm} {amp/2} {fsig} 0 0 {phase-360*fsig*tref})
vsn sn 0 sin({vcm} {-amp/2} {fsig} 0 0 {phase-360*fsig*tref})

.tran {tmax} {tstop} 0 {tmax}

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
let bench_fsig = fsig
let bench_amp = amp
let bench_phase = phase
let bench_trst = trst
let bench_nsettle = nsettle
let bench_nwin = nwin
let bench_tmax = tmax
print bench_tclk bench_vdd bench_vccd bench_div bench_fsig bench_amp bench_phase bench_trst bench_nsettle bench_nwin bench_tmax > macro_params.txt
.endc
