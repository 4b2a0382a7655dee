* Whole-macro lock-in run from power-up: the in-phase output, then the quadrature one,
* each averaged over whole ck periods, with the phase referred to the sync pin

.param amp=10m phase=30 tramp=2u
.param tper={4*div*tclk} fsig={1/tper} tref={trst+tclk}
.param ti={tref+nsettle*tper} tquad={tref+(nsettle+nwin)*tper+tclk}
.param tqw={tref+(nsettle+nwin+2)*tper} tstop={tref+(nsettle+2*nwin+2)*tper}
.csparam tclk={tclk} tper={tper} fsig={fsig} tref={tref} ti={ti} tqw={tqw} nwin={nwin}
.csparam nsettle={nsettle} phase={phase} amp={amp} tstep={tper/50}

* SUPPLY FROM POWER-UP
vdda vdda 0 pwl(0 0 {tramp} {vdd})

* SINE IN PHASE WITH CLK
* The input has the test phase at tref, the clk edge on which ck_i first rises.
vsp sp 0 sin({vcm} {amp/2} {fsig} 0 0 {phase-360*fsig*tref})
vsn sn 0 sin({vcm} {-amp/2} {fsig} 0 0 {phase-360*fsig*tref})

.tran {tper/50} {tstop}

.control
set num_threads=1
save v(outp) v(outn) v(sync)
run
let points = length(time)
let level = 0.5*vecmax(v(sync))
let vd = v(outp) - v(outn)

* PHASE REFERENCE FROM SYNC
* sync rises on the same clk edge as ck_i, so its edge is the nearest clk edge before it.
let tsync = -1
let edge = nsettle + 1
meas tran tsync when v(sync)=level rise=$&edge
let sync_edge = tclk*floor(tsync/tclk + 0.5)
let expected = phase + 360*fsig*(sync_edge - ti)

* IN-PHASE AND QUADRATURE
let ie = ti + nwin*tper
let qe = tqw + nwin*tper
meas tran i_out avg vd from=$&ti to=$&ie
meas tran q_out avg vd from=$&tqw to=$&qe
let ideal = 2/pi*40*amp
let mag = sqrt(i_out^2 + q_out^2)
let mag_err_db = 20*log10(mag/ideal)
let measured = 180/pi*atan(q_out/i_out)
if i_out < 0
  let measured = measured + 180
end
let phase_err_deg = measured - expected
if phase_err_deg > 180
  let phase_err_deg = phase_err_deg - 360
end
if phase_err_deg < -180
  let phase_err_deg = phase_err_deg + 360
end
let i_mv = i_out*1e3
let q_mv = q_out*1e3
let mag_mv = mag*1e3
let phase_deg = measured
print i_mv q_mv mag_mv phase_deg expected mag_err_db phase_err_deg tsync points
.endc
