package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases measure]
source [file join $root benches measure.tcl]
namespace path ::kakvec::measure

set pi [expr {acos(-1)}]

proc near {values expected tolerance} {
    foreach value $values goal $expected {
        if {$value eq "" || $goal eq "" || abs($value - $goal) > $tolerance} {
            return "$values, not within $tolerance of $expected"
        }
    }
    return ok
}

# SINE FOR THE LOCK-IN
# 0.25 V at 30 degrees on a 0.1 V offset, at 78.125 kHz, so I = 0.2165 V and Q = 0.125 V.
# The window of three periods starts between samples. The nudge moves every sample by
# up to 0.45 of a step.
set frequency 78125.0
set period [expr {1.0 / $frequency}]
set start 3.3e-6
set span [expr {3 * $period}]

proc sine {points nudge} {
    global pi frequency period start
    set times {}
    set values {}
    for {set k 0} {$k <= 4 * $points} {incr k} {
        set time [expr {($k + $nudge * sin(1.7 * $k)) * $period / $points}]
        lappend times $time
        lappend values [expr {0.1 + 0.25 * sin(2.0 * $pi * $frequency * ($time - $start) + $pi / 6.0)}]
    }
    return [list $times $values]
}

# CORRELATION
test correlate-sine {I and Q of a sine over whole periods} -body {
    near [correlate {*}[sine 200 0.0] $frequency $start $span] {0.216506 0.125} 1e-4
} -result ok

test correlate-uneven {the same sine at uneven sample times} -body {
    near [correlate {*}[sine 200 0.45] $frequency $start $span] {0.216506 0.125} 1e-4
} -result ok

# A ramp of 1 V a period gives I = -1/pi and Q = 0 over one period, and is linear
# between any samples, so a few uneven ones must give that exactly.
test correlate-ramp {a ramp sampled at four uneven times} -body {
    set times [list 0.0 [expr {0.13 * $period}] [expr {0.71 * $period}] [expr {1.2 * $period}]]
    set values {}
    foreach time $times {
        lappend values [expr {$time / $period}]
    }
    near [correlate $times $values $frequency [expr {0.05 * $period}] $period] [list [expr {-1.0 / $pi}] 0.0] 1e-9
} -result ok

# EDGES
test rising-edges {rising crossings only, interpolated} -body {
    rising_edges {0 1 2 3 4 5 6 7} {0 0 2 2 0 0 2 2} 0.5
} -result {1.25 5.25}

test rising-edges-level {a higher level moves the rising edges later} -body {
    rising_edges {0 1 2 3 4 5 6 7} {0 0 2 2 0 0 2 2} 1.5
} -result {1.75 5.75}

# PERIODS
# clk at 100 ns, 8 clk cycles a ck period, every ck edge 3 ns after its clk edge
set tclk 100e-9

proc ck_edges {{moved {}}} {
    set edges {}
    for {set n 0} {$n <= 6} {incr n} {
        lappend edges [expr {$n * 800e-9 + 3e-9}]
    }
    foreach {index shift} $moved {
        lset edges $index [expr {[lindex $edges $index] + $shift}]
    }
    return $edges
}

test periods-whole {three whole periods} -body {
    check_periods [ck_edges] $tclk 8 800e-9 3200e-9
} -result 3

test periods-short {one period a clk short} -body {
    check_periods [ck_edges {3 -100e-9}] $tclk 8 800e-9 3200e-9
} -returnCodes error -match glob -result {the ck period from 1.603e-06 s lasts 7 clk cycles, 8 expected}

test periods-long {one period a clk long} -body {
    check_periods [ck_edges {3 100e-9}] $tclk 8 800e-9 3200e-9
} -returnCodes error -match glob -result {the ck period from 1.603e-06 s lasts 9 clk cycles, 8 expected}

test periods-around-edge {a window 20 ns long around one edge} -body {
    check_periods [ck_edges] $tclk 8 1590e-9 1610e-9
} -returnCodes error -result {the window from 1.59e-06 to 1.61e-06 s holds no whole ck period}

test periods-empty {a window of no length between two edges} -body {
    check_periods [ck_edges] $tclk 8 1200e-9 1200e-9
} -returnCodes error -match glob -result {*holds no whole ck period}

test periods-before-run {a window that starts before the first edge} -body {
    check_periods [ck_edges] $tclk 8 -800e-9 800e-9
} -returnCodes error -match glob -result {no ck rising edge before the window start*}

# TABLES
test table-good {columns by name} -body {
    set table [read_table [file join $cases table_good.txt]]
    list [dict keys $table] [dict get $table time]
} -result {{time v(outp) v(outn)} {0.00000000000000e+00 1.00000000000000e-07 2.50000000000000e-07}}

test table-missing-file {no such file} -body {
    read_table [file join $cases absent.txt]
} -returnCodes error -match glob -result {missing */absent.txt}

test table-missing-field {a row with two fields of three} -body {
    read_table [file join $cases table_missing_field.txt]
} -returnCodes error -match glob -result {row 2 of */table_missing_field.txt has 2 fields, 3 expected}

test table-not-number {a letter O in a value} -body {
    read_table [file join $cases table_not_number.txt]
} -returnCodes error -match glob -result {row 2 of * holds "9.1000000000000Oe-01", not a number}

test table-nan {a value of nan} -body {
    read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result {row 2 of * holds "nan", not a number}

test table-backwards {time running backwards} -body {
    read_table [file join $cases table_backwards.txt]
} -returnCodes error -match glob -result {time runs backwards in * at 1.00000000000000e-07}

# PARAMETERS
test params-good {plain, padded and with the plot's name} -body {
    read_params [file join $cases params_good.txt] {bench_tclk bench_div bench_amp}
} -result {bench_tclk 1.000000e-07 bench_div 6.400000e+01 bench_amp 1.000000e-02}

test params-missing {a name the file does not give} -body {
    read_params [file join $cases params_good.txt] {bench_tclk bench_fsig}
} -returnCodes error -match glob -result {* has no value for bench_fsig}

test params-not-number {a letter O in a value} -body {
    read_params [file join $cases params_not_number.txt] {bench_tclk bench_div}
} -returnCodes error -match glob -result {* gives bench_div as "6.4OOOOOe+01", not a number}

test params-nan {a value of nan} -body {
    read_params [file join $cases params_nan.txt] {bench_tclk bench_div}
} -returnCodes error -match glob -result {* gives bench_div as "nan", not a number}

# LOG
test log-problems {both messages that void a run, nothing else} -body {
    log_problems [file join $cases log_problems.txt]
} -result {{XSPICE time is behind vtime:} {Error: time reversal (2.5e-05->2.49e-05) in Icarus Shim VPI!}}

test log-clean {a log with neither} -body {
    log_problems [file join $cases log_clean.txt]
} -result {}

test log-missing {no such log} -body {
    log_problems [file join $cases absent.log]
} -returnCodes error -match glob -result {missing */absent.log}

# ANGLES AND FIGURES
test wrap-degrees {angles into -180..180} -body {
    lmap angle {0 190 -190 180 -180 540 725 -725} {wrap_degrees $angle}
} -result {0.0 -170.0 170.0 180.0 180.0 180.0 5.0 -5.0}

test demodulated-first-quadrant {400 mV at 30 degrees against 25} -body {
    set figures [demodulated {points 1000} 0.34641016 0.2 0.4 25.0]
    near [dict values $figures] {346.41016 200.0 400.0 30.0 25.0 0.0 5.0 1000} 1e-5
} -result ok

test demodulated-third-quadrant {-120 degrees against 170, error wrapped} -body {
    set figures [demodulated {points 1000} -0.2 -0.34641016 0.2 170.0]
    near [dict values $figures] {-200.0 -346.41016 400.0 -120.0 170.0 6.0206 70.0 1000} 1e-4
} -result ok

# AVERAGES AND SEGMENTS
test running-averages {a ramp at uneven times, two units a span} -body {
    near [running_averages {0 0.5 2 3.5 4 6} {0 0.5 2 3.5 4 6} 2 6] {0 1 0.5 1.5 2 3 3.5 4.5 4 5} 1e-12
} -result ok

test running-averages-short {the run ends before the time asked for} -body {
    running_averages {0 1 2} {0 1 2} 1 3
} -returnCodes error -result {the run ends before 3 s}

test segments-clipped {the ends cut at the window} -body {
    near [segments {0 1 2 3} {0 2 2 0} 0.5 2.5] {0.5 1 1 2 1 2 2 2 2 2 2.5 1} 1e-12
} -result ok

test segments-outside {a window past the end of the run} -body {
    segments {0 1 2 3} {0 2 2 0} 2 4
} -returnCodes error -result {the window from 2 to 4 s is not inside the run}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
