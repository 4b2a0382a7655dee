#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace path ::kakvec::measure

# An average over one whole chop period, for every start time, takes out the
# chop-edge transients that repeat in steady state. The outputs have settled after
# the last start whose averages lie outside 0.1 % of the final differential value
# or 10 mV of the final common mode. The settling time is the whole run after the
# ramp unless the final state is the right one: the differential output within
# 2 % of 40 times the input and the common mode within 30 mV of VDD/2.
proc startup {folder} {
    set run [load_run $folder {bench_tramp bench_amp}]
    dict with run {}

    # WINDOW
    # It ends on the last sync edge, so that whole ck periods cover it.
    set end [clk_edge_before [lindex $sync_edges end] $bench_tclk]
    if {$end - $bench_tramp < 2 * $period} {
        error "the run ends [format %.3g [expr {1e6 * ($end - $bench_tramp)}]] us after the ramp, under two chop periods"
    }
    set periods [check_periods $ck_edges $bench_tclk $clocks $bench_tramp $end]

    # CHOP-PERIOD AVERAGES
    set differential [running_averages $times $vd $period $end]
    set common [running_averages $times $vc $period $end]
    set final [lindex $differential end]
    set final_cm [lindex $common end]
    set settled $bench_tramp
    foreach {start value} $differential {- cm} $common {
        if {$start >= $bench_tramp && (abs($value - $final) > 0.001 * abs($final) || abs($cm - $final_cm) > 0.01)} {
            set settled $start
        }
    }
    set expected [expr {40.0 * $bench_amp}]
    if {abs($final - $expected) > 0.02 * $expected || abs($final_cm - 0.5 * $bench_vdd) > 0.03} {
        set settled $end
    }
    return [dict create \
        final_mv [expr {1e3 * $final}] \
        final_cm_mv [expr {1e3 * $final_cm}] \
        settle_us [expr {1e6 * ($settled - $bench_tramp)}] \
        t_end_us [expr {1e6 * $end}] \
        points $points \
        ck_periods $periods]
}

if {[file tail $argv0] eq [file tail [info script]]} {
    report startup {startup [run_folder startup]}
}
