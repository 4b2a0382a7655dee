#!/usr/bin/env tclsh
# Follower error table from the run folders of `signoff sim ... follower --at temp=... --at vdd=...`.
# Usage: tclsh benches/follower_table.tcl FOLDER, where FOLDER holds CORNER_temp_T_vdd_V[_sample_N]/run.log

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set trim_temp 27.0
set trim_vdd 1.8
set trim_cm 90                 ;# common mode of the trim reading, in units of 10 mV

proc read_run {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^follower_err_pct_cm(\d+)\s*=\s*(\S+)\s*$} $line -> cm value]} {
            if {![::kakvec::measure::is_number $value]} {
                error "follower_table: $path: cm $cm reads $value"
            }
            dict set errors $cm $value
        }
    }
    if {![dict exists $errors $::trim_cm]} {
        error "follower_table: $path: no reading at the trim common mode"
    }
    return $errors
}

# RUNS
set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder]} {
    error "follower_table: no run folder given"
}
set runs {}
foreach path [lsort [glob -nocomplain -directory $folder */run.log]] {
    set name [file tail [file dirname $path]]
    if {![regexp {^(\w+?)_temp_(-?[\d.]+)_vdd_([\d.]+)(?:_sample_(\d+))?$} $name -> corner temp vdd sample]} {
        error "follower_table: folder $name is not a temp and vdd sweep"
    }
    if {$sample eq ""} {
        set sample 0
    }
    dict set runs [list $corner [expr {double($temp)}] [expr {double($vdd)}] $sample] [read_run $path]
}
if {[dict size $runs] == 0} {
    error "follower_table: no runs under $folder"
}

# TABLE AGAINST COMMON MODE
# Each cell is the range over the samples, in percent.
set conditions [lsort -unique [lmap key [dict keys $runs] {lrange $key 0 2}]]
set cms [lsort -integer -unique [concat {*}[lmap errors [dict values $runs] {dict keys $errors}]]]
puts "follower error (%) against input common mode, range over the samples"
puts [join [concat {corner temp vdd} [lmap cm $cms {format %.2f [expr {$cm / 100.0}]}]] " | "]
foreach condition $conditions {
    set row $condition
    foreach cm $cms {
        set values {}
        dict for {key errors} $runs {
            if {[lrange $key 0 2] eq $condition && [dict exists $errors $cm]} {
                lappend values [dict get $errors $cm]
            }
        }
        if {[llength $values] == 0} {
            lappend row ""
        } else {
            set values [lsort -real $values]
            lappend row [format "%+.3f..%+.3f" [lindex $values 0] [lindex $values end]]
        }
    }
    puts [join $row " | "]
}

# DRIFT FROM THE TRIM POINT
# Each sample against its own reading at 27 C and 1.8 V, at the trim common mode.
puts ""
puts "drift of the follower error at [format %.2f [expr {$trim_cm / 100.0}]] V from 27 C and 1.8 V (%), range and largest magnitude over the samples"
puts [join {corner temp vdd range largest} " | "]
foreach condition $conditions {
    lassign $condition corner temp vdd
    set drifts {}
    dict for {key errors} $runs {
        lassign $key run_corner run_temp run_vdd sample
        if {[list $run_corner $run_temp $run_vdd] ne $condition} {
            continue
        }
        set reference [list $corner $trim_temp $trim_vdd $sample]
        if {![dict exists $runs $reference]} {
            error "follower_table: no 27 C, 1.8 V run for $corner sample $sample"
        }
        lappend drifts [expr {[dict get $errors $trim_cm] - [dict get $runs $reference $trim_cm]}]
    }
    set drifts [lsort -real $drifts]
    set largest [tcl::mathfunc::max {*}[lmap drift $drifts {expr {abs($drift)}}]]
    puts [join [list $corner $temp $vdd [format "%+.4f..%+.4f" [lindex $drifts 0] [lindex $drifts end]] [format %.4f $largest]] " | "]
}
