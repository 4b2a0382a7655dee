#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace path ::kakvec::measure

proc vector {folder} {
    set run [load_run $folder {bench_fsig bench_amp bench_phase bench_nsettle bench_nwin}]
    set period [dict get $run period]
    set nwin [dict get $run bench_nwin]
    set start [expr {[dict get $run tref] + [dict get $run bench_nsettle] * $period}]
    set ti [window_start $run $start]
    set tq [window_start $run [expr {$start + ($nwin + 2) * $period}]]
    set span [expr {$nwin * $period}]

    # ck_q rises a quarter period before each sync, so one more period covers
    # the quadrature window.
    set periods [window_periods $run $ti [expr {$ti + $span}] $nwin]
    incr periods [window_periods $run $tq [expr {$tq + $span}] [expr {$nwin + 1}]]

    set i [average [dict get $run times] [dict get $run vd] $ti [expr {$ti + $span}]]
    set q [average [dict get $run times] [dict get $run vd] $tq [expr {$tq + $span}]]
    set ideal [expr {2.0 / acos(-1) * 40.0 * [dict get $run bench_amp]}]
    set result [demodulated $run $i $q $ideal [input_phase $run $ti]]
    dict set result i_start_us [expr {1e6 * $ti}]
    dict set result i_end_us [expr {1e6 * ($ti + $span)}]
    dict set result q_start_us [expr {1e6 * $tq}]
    dict set result q_end_us [expr {1e6 * ($tq + $span)}]
    dict set result ck_periods $periods
    return $result
}

if {[file tail $argv0] eq [file tail [info script]]} {
    report vector {vector [run_folder vector]}
}
