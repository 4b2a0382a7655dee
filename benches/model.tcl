#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here loops.tcl]
source [file join $here measure.tcl]
source [file join $here model_fit.tcl]
namespace path {::kakvec::loop ::kakvec::measure}
set ::kakvec::loop::bench model

set root $::kakvec::loop::root
set folder $env(SIGNOFF_DIR)
set input 0.015                         ;# differential DC input for the gain readings
set codes {0 16 31}                     ;# trim ends and the default
set points {
    lockin_78k  78.125e3 32
    lockin_250k 250e3    2
    lockin_1m25 1.25e6   2
}                                       ;# model runs: name, signal frequency, chop periods in the window

# The sweep for the datasheet runs the model alone. Every frequency holds whole signal
# periods in 32 chop periods (multiples of 625 Hz).
set sweep_frequencies {
    10e3 15e3 20e3 30e3 40e3 50e3 60e3 78.125e3 100e3 150e3 200e3 250e3 300e3 400e3
    500e3 700e3 1e6 1.25e6 1.5e6 2e6
}
set mode [lindex $argv 0]
if {$mode ni {"" sweep}} {
    fail "unknown mode '$mode', the bench takes none or sweep"
}

proc guarded {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail $result
    }
    return $result
}

proc macro_deck {title body} {
    global root env
    return [join [list "* $title" \
        [include_line $env(SIGNOFF_HEADER)] \
        [include_line $env(SIGNOFF_NETLIST)] \
        [include_line "$root/benches/macro.inc"] \
        [include_line "$root/benches/selects.inc"] \
        [include_line "$root/ip/kakvec_amp.spice"] \
        $body ".end"] \n]
}

# CCII TRANSFER AT GAIN 40
# The loop bench splits the left side at the OTA output and prints f0 and tau0 - tauz.
set ccii [file join $folder ccii]
file mkdir $ccii
set saved $env(SIGNOFF_DIR)
set env(SIGNOFF_DIR) $ccii
set env(SIGNOFF_GAIN) 40
set status [catch {exec tclsh [file join $root benches ccii_loop.tcl] 2>@1} log]
set env(SIGNOFF_DIR) $saved
write_text [file join $folder ccii.log] $log
if {$status} {
    fail "the CCII loop bench failed, see ccii.log"
}
set transfer [guarded {::kakvec::model::figures $log {f0_mhz tau0_tauz_ns} "the CCII loop bench"}]
lassign [guarded {::kakvec::model::time_constants [dict get $transfer f0_mhz] [dict get $transfer tau0_tauz_ns]}] tau0_ns tauz_ns

# DC GAIN AND OUTPUT POLE
# Both chop states are held in turn at each code. The output impedance is taken in the
# crossed state at code 16, as the output pole bench takes it.
set control [list "set num_threads=1"]
foreach code $codes {
    foreach state {0 1} {
        for {set one 0} {$one <= $::kakvec::model::last_code} {incr one} {
            lappend control "alter vt$one dc=[expr {$one == $code ? $env(SIGNOFF_VDD) : 0}]"
        }
        lappend control \
            "alter vck dc=[expr {$state * $env(SIGNOFF_VDD)}]" \
            "alter vckin dc=[expr {$state * $env(SIGNOFF_VDD)}]" \
            "dc vdiff -$input $input [expr {2 * $input}]" \
            "let vd = v(outp) - v(outn)" \
            "let low_${code}_$state = vd\[0\]" \
            "let high_${code}_$state = vd\[1\]" \
            "print low_${code}_$state high_${code}_$state"
    }
}
for {set one 0} {$one <= $::kakvec::model::last_code} {incr one} {
    lappend control "alter vt$one dc=[expr {$one == $::kakvec::model::default_code ? $env(SIGNOFF_VDD) : 0}]"
}
lappend control \
    "alter vck dc=0" "alter vckin dc=0" "alter vdiff dc=0" \
    "ac dec 50 1k 100meg" \
    "let zside = mag(v(outp) - v(outn))/2" \
    "let zlow = zside\[0\]" \
    "let rout_kohm = zlow/1e3" \
    "meas ac pole_hz when zside=zlow/sqrt(2) fall=1" \
    "let cout_pf = 1e12/(2*pi*pole_hz*zlow)" \
    "print rout_kohm cout_pf"
set body [join [list \
    "vdda vdda 0 {vdd}" \
    "vdiff vdiff 0 0" \
    "vcmi cmi 0 {vcm}" \
    "esp sp cmi vdiff 0 0.5" \
    "esn sn cmi vdiff 0 -0.5" \
    "vck ck 0 0" \
    "vckin ckin 0 0" \
    "iop 0 outp dc 0 ac 1" \
    "ion 0 outn dc 0 ac -1" \
    ".control" {*}$control ".endc"] \n]
set values [run model_dc [macro_deck "Kakvec DC gain at three codes and output impedance" $body]]

foreach code $codes {
    set states {}
    foreach state {0 1} {
        lappend states [list -$input [value $values low_${code}_$state] $input [value $values high_${code}_$state]]
    }
    set gain($code) [guarded {::kakvec::model::chopped_gain {*}$states}]
}
set step [guarded {::kakvec::model::step_pct $gain(0) $gain(16) $gain(31)}]
set parameters [dict create \
    gain $gain(16) step_pct $step tau0_ns $tau0_ns tauz_ns $tauz_ns \
    rout_kohm [value $values rout_kohm] cout_pf [value $values cout_pf]]
set params [file join $folder model_params.txt]
guarded {::kakvec::model::write_params $params $parameters}

# MODEL RUNS
set vvp [file join $folder kakvec_model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model kakvec.sv] 2>@1} log]} {
    write_text [file join $folder iverilog.log] $log
    fail "the model does not compile, see iverilog.log"
}
if {$mode eq "sweep"} {
    set table "freq_hz mag_err_db phase_err_deg\n"
    set failures 0
    foreach frequency $sweep_frequencies {
        set status [catch {exec vvp -N $vvp +params=$params +fsig=$frequency +nwin=32 2>@1} log]
        set name sweep_[format %.0f $frequency]
        write_text [file join $folder $name.log] $log
        if {$status || [catch {::kakvec::model::figures $log {mag_err_db phase_err_deg} "the model"} result]} {
            append table "[format %.0f $frequency] failed [lindex [split [string trim $log] \n] 0]\n"
            incr failures
            continue
        }
        append table [format "%.0f %.5f %.4f\n" $frequency [dict get $result mag_err_db] [dict get $result phase_err_deg]]
    }
    write_text [file join $folder sweep.txt] $table
    dict for {name value} $parameters {
        figure $name $value
    }
    figure sweep_failures $failures %d
    exit [expr {$failures > 0}]
}

set model {}
foreach {name frequency windows} $points {
    set status [catch {exec vvp -N $vvp +params=$params +fsig=$frequency +nwin=$windows 2>@1} log]
    write_text [file join $folder $name.log] $log
    if {$status} {
        fail "the model failed at [format %g $frequency] Hz, see $name.log"
    }
    dict set model $name [guarded {::kakvec::model::figures $log {i_mv q_mv mag_err_db phase_err_deg} "the model"}]
}

# TRANSISTORS IN LOCK-IN MODE AT 78.125 KHZ
# The bench clocks stand for the logic, with ck rising at tref as sync marks it, so the
# model and the transistors see the same chop edges.
set tref 1e-6
set chop_period 50e-6
set body [join [list \
    ".param fsig=78.125k amp=10m phase=30 tref=$tref tchop=$chop_period nsettle=1 nwin=32 tmax=320n" \
    ".param tstart={tref+nsettle*tchop} tstop={tstart+nwin*tchop+1u}" \
    "vdda vdda 0 {vdd}" \
    "vsp sp 0 sin({vcm} {amp/2} {fsig} 0 0 {phase-360*fsig*tref})" \
    "vsn sn 0 sin({vcm} {-amp/2} {fsig} 0 0 {phase-360*fsig*tref})" \
    "vck ck 0 pulse(0 {vdd} {tref} 2n 2n {tchop/2-2n} {tchop})" \
    "vckin ckin 0 pulse(0 {vdd} {tref} 2n 2n {tchop/2-2n} {tchop})" \
    ".tran {tmax} {tstop} 0 {tmax}" \
    ".control" \
    "set num_threads=1" \
    "set numdgt=10" \
    "save v(outp) v(outn)" \
    "run" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "let vd = v(outp) - v(outn)" \
    "wrdata lockin_wave.txt vd" \
    "let points = length(time)" \
    "print points" \
    ".endc"] \n]
set values [run transistors [macro_deck "Kakvec transistors in lock-in mode at 78.125 kHz" $body]]
set wave [guarded {read_table [file join $folder lockin_wave.txt]}]
set times [dict get $wave time]
set vd [dict get $wave vd]
set start [expr {$tref + $chop_period}]
set span [expr {32 * $chop_period}]
lassign [guarded {correlate $times $vd 78.125e3 $start $span}] i q
set input_phase [expr {(30.0 + 360.0 * 78.125e3 * ($start - $tref)) * acos(-1) / 180.0}]
set transistor_inphase [expr {1e3 * ($i * cos($input_phase) + $q * sin($input_phase))}]
set transistor_quadrature [expr {1e3 * ($q * cos($input_phase) - $i * sin($input_phase))}]

# FIGURES
dict for {name value} $parameters {
    figure $name $value
}
figure transistor_i_mv $transistor_inphase %.6g
figure transistor_q_mv $transistor_quadrature %.6g
figure transistor_points [value $values points] %d
figure model_i_mv [dict get $model lockin_78k i_mv] %.6g
figure model_q_mv [dict get $model lockin_78k q_mv] %.6g
figure mag_err_78k_db [dict get $model lockin_78k mag_err_db] %.4f
figure phase_err_78k_deg [dict get $model lockin_78k phase_err_deg] %.4f
figure mag_err_250k_db [dict get $model lockin_250k mag_err_db] %.4f
figure phase_err_250k_deg [dict get $model lockin_250k phase_err_deg] %.4f
figure mag_err_1m25_db [dict get $model lockin_1m25 mag_err_db] %.4f
figure phase_err_1m25_deg [dict get $model lockin_1m25 phase_err_deg] %.4f
figure inphase_err_pct [guarded {::kakvec::model::error_pct [dict get $model lockin_78k i_mv] $transistor_inphase}] %.4f
