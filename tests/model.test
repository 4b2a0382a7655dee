package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases model]
source [file join $root benches model_fit.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $work
set model [file join $work kakvec_model.vvp]
set lockin [file join $work lockin_tb.vvp]
exec iverilog -g2012 -s kakvec_model -o $model [file join $root model kakvec.sv]
exec iverilog -g2012 -s lockin_tb -o $lockin [file join $root model kakvec.sv] [file join $root tests model lockin_tb.sv]

# "name = value" lines printed by a run, or the error when the run fails
proc printed {vvp args} {
    set values {}
    foreach line [split [exec vvp -N $vvp {*}$args 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc run_model {params args} {
    global model cases
    return [printed $model +params=[file join $cases $params] {*}$args]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

# LOCK-IN AND ONE POLE
# 0.3 V at 40 degrees gives I = 0.2298 and Q = 0.1928, so a factor of 2, a sign or sin and
# cos exchanged all show.
test lockin-sine {a sine of known amplitude and phase} -body {
    set values [printed $lockin]
    list [near [dict get $values sine_i] 0.22981333 1e-6] [near [dict get $values sine_q] 0.19283628 1e-6]
} -result {ok ok}

test one-pole-step {a unit step held one time constant reaches 1 - 1/e} -body {
    near [dict get [printed $lockin] step_one_tau] 0.632120559 1e-9
} -result ok

test one-pole-ramp {a ramp in one step equals the same ramp in two halves} -body {
    set values [printed $lockin]
    near [dict get $values ramp_whole] [dict get $values ramp_halves] 1e-9
} -result ok

test lead-lag-flat {equal time constants pass the input} -body {
    near [dict get [printed $lockin] lead_lag_flat] 0.25 1e-12
} -result ok

test lead-lag-step {tauz of a quarter of tau0 passes a quarter of a step at once} -body {
    near [dict get [printed $lockin] lead_lag_step] 0.25 1e-12
} -result ok

# WHOLE MODEL
# With tauz equal to tau0 and no output pole the chopped path is a plain gain.
test model-flat-gain {gain 20 reads 6.02 dB low with no phase} -body {
    set values [run_model flat_gain20.txt +fsig=250000 +nwin=2]
    list [near [dict get $values mag_err_db] -6.0206 1e-4] [near [dict get $values phase_err_deg] 0 1e-4] \
        [near [dict get $values i_mv] 200 1e-3]
} -result {ok ok ok}

test model-trim-code {code 31 is 15 steps of 0.25 % above code 16} -body {
    near [dict get [run_model flat_gain20.txt +fsig=250000 +nwin=2 +code=31] i_mv] [expr {200 * 1.0375}] 1e-3
} -result ok

# An output pole at the signal frequency gives 3 dB and 45 degrees of lag.
test model-output-pole {the output pole at 250 kHz} -body {
    set values [run_model pole_250k.txt +fsig=250000 +nwin=2]
    list [near [dict get $values mag_err_db] -3.0103 1e-3] [near [dict get $values phase_err_deg] -45 1e-2]
} -result {ok ok}

# Vector mode: the input passes straight and the output chopper at the signal frequency
# leaves (2/pi) G A cos(phi) in phase and (2/pi) G A sin(phi) in quadrature, with phi = 30.
# With no output pole each chop edge is a jump that the trapezoid spreads over one 5 ns step,
# which reads about 0.1 % low here, so the tolerance is 0.2 mV.
test model-vector-inphase {vector mode, in phase} -body {
    near [dict get [run_model flat_gain20.txt +fsig=78125 +div=32 +chop=0 +nwin=4] dc_mv] \
        [expr {2 / acos(-1) * 200 * cos(acos(-1) / 6)}] 0.2
} -result ok

test model-vector-quadrature {vector mode, in quadrature} -body {
    near [dict get [run_model flat_gain20.txt +fsig=78125 +div=32 +chop=0 +quad=1 +nwin=4] dc_mv] \
        [expr {2 / acos(-1) * 200 * sin(acos(-1) / 6)}] 0.2
} -result ok

test model-partial-periods {a window that holds part of a signal period fails} -body {
    run_model flat_gain20.txt +fsig=79000
} -returnCodes error -match glob -result {*not a whole number*}

# PARAMETER FILES THAT MUST FAIL
foreach {name file message} {
    missing-file absent.txt {*cannot open*}
    missing-name missing_name.txt {*lacks one of*}
    not-a-number not_number.txt {*is not 'name value'*}
    nan nan.txt {*is not 'name value'*}
    given-twice twice.txt {*given twice*}
    unknown-name unknown.txt {*unknown parameter fz_mhz*}
    negative-tau negative_tau.txt {*must be positive*}
    extra-field extra_field.txt {*is not 'name value'*}
    wrong-form wrong_form.txt {*is not 'name value'*}
} {
    test params-$name "a parameter file that must fail: $file" -body {
        run_model $file +fsig=250000 +nwin=2
    } -returnCodes error -match glob -result $message
}

test no-params {a run with no parameter file fails} -body {
    printed $model +fsig=250000 +nwin=2
} -returnCodes error -match glob -result {*+params=FILE is required*}

# PARAMETER FITS
# Readings of 40.2 and 39.8 in the two chop states, offsets of 3 mV and -5 mV
test chopped-gain {the mean of the two chop states, offsets dropped} -body {
    near [::kakvec::model::chopped_gain {-0.015 -0.6 0.015 0.606} {-0.015 -0.602 0.015 0.592}] 40.0 1e-9
} -result ok

test chopped-gain-order {the readings of a state in the other order} -body {
    near [::kakvec::model::chopped_gain {0.015 0.606 -0.015 -0.6} {-0.015 -0.602 0.015 0.592}] 40.0 1e-9
} -result ok

test chopped-gain-short {a state with one reading fails} -body {
    ::kakvec::model::chopped_gain {-0.015 -0.6} {-0.015 -0.602 0.015 0.592}
} -returnCodes error -match glob -result {*needs vin and vout at two levels*}

test chopped-gain-sign {a state of the wrong sign fails} -body {
    ::kakvec::model::chopped_gain {-0.015 0.6 0.015 -0.606} {-0.015 -0.602 0.015 0.592}
} -returnCodes error -match glob -result {*wrong sign*}

test step {31 steps of 0.25 % about a gain of 40} -body {
    near [::kakvec::model::step_pct [expr {40 * (1 - 16 * 0.0025)}] 40 [expr {40 * (1 + 15 * 0.0025)}]] 0.25 1e-9
} -result ok

test step-falling {a gain that falls with the code fails} -body {
    ::kakvec::model::step_pct 41.5 40 38.4
} -returnCodes error -match glob -result {*does not rise*}

test step-garbled {a gain that is not a number fails} -body {
    ::kakvec::model::step_pct 38.4 nan 41.5
} -returnCodes error -match glob -result {*not a number*}

test time-constants {f0 of 1/(2 pi 100 ns) and tau0 - tauz of 96 ns} -body {
    lassign [::kakvec::model::time_constants [expr {1e3 / (2 * acos(-1) * 100)}] 96] tau0 tauz
    list [near $tau0 100 1e-9] [near $tauz 4 1e-9]
} -result {ok ok}

test time-constants-garbled {a missing f0 fails} -body {
    ::kakvec::model::time_constants "" 96
} -returnCodes error -match glob -result {*not a number*}

test error-sign {a model above the transistors reads positive} -body {
    list [::kakvec::model::error_pct 402 400] [::kakvec::model::error_pct 398 400]
} -result {0.5 -0.5}

test figures-missing {a run that printed no figure asked for fails} -body {
    ::kakvec::model::figures "i_mv = 3\nq_mv = 1" {i_mv q_mv mag_err_db} "the model"
} -returnCodes error -match glob -result {*printed no mag_err_db*}

test params-round-trip {a parameter file written by the bench reads back in the model} -body {
    set path [file join $work written.txt]
    ::kakvec::model::write_params $path {gain 20 step_pct 0.25 tau0_ns 0.001 tauz_ns 0.001 rout_kohm 1e-6 cout_pf 1}
    near [dict get [printed $model +params=$path +fsig=250000 +nwin=2] i_mv] 200 1e-3
} -result ok

test params-write-missing {writing a parameter file with a value missing fails} -body {
    ::kakvec::model::write_params [file join $work short.txt] {gain 20 step_pct 0.25}
} -returnCodes error -match glob -result {*no value for tau0_ns*}

set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]
