#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace path ::kakvec::measure

proc lockin {folder} {
    set run [load_run $folder {bench_fsig bench_amp bench_phase bench_nsettle bench_nwin}]
    set t0 [window_start $run [expr {[dict get $run tref] + [dict get $run bench_nsettle] * [dict get $run period]}]]
    set span [expr {[dict get $run bench_nwin] * [dict get $run period]}]
    set periods [window_periods $run $t0 [expr {$t0 + $span}] [dict get $run bench_nwin]]

    lassign [correlate [dict get $run times] [dict get $run vd] [dict get $run bench_fsig] $t0 $span] i q
    set result [demodulated $run $i $q [expr {40.0 * [dict get $run bench_amp]}] [input_phase $run $t0]]
    dict set result t_start_us [expr {1e6 * $t0}]
    dict set result t_end_us [expr {1e6 * ($t0 + $span)}]
    dict set result ck_periods $periods
    return $result
}

if {[file tail $argv0] eq [file tail [info script]]} {
    report lockin {lockin [run_folder lockin]}
}
