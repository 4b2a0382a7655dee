package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches follower_table.tcl]
set cases [file join $root tests cases follower]

# The cases keep each run's log as run.txt, since logs are not kept in the repository, and
# are copied into run folders as signoff writes them.
set runs [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] follower_runs_[pid]]

proc table {folder} {
    global script cases runs
    file delete -force $runs
    file mkdir $runs
    foreach path [glob -nocomplain -directory [file join $cases $folder] */run.txt] {
        set run [file join $runs [file tail [file dirname $path]]]
        file mkdir $run
        file copy $path [file join $run run.log]
    }
    if {![file isdirectory [file join $cases $folder]]} {
        return [exec tclsh $script [file join $cases $folder] 2>@1]
    }
    return [exec tclsh $script $runs 2>@1]
}

# A row of the drift table, which follows the common-mode table
proc row {text prefix} {
    set drift [string range $text [string first "drift of" $text] end]
    foreach line [split $drift \n] {
        if {[string match "$prefix*" $line]} {
            return $line
        }
    }
    return ""
}

# KNOWN ANSWERS
test drift-negative-worst {each sample against its own 27 C reading, the larger magnitude negative} -body {
    row [table good] "tt | 85.0 | 1.98 | -"
} -result {tt | 85.0 | 1.98 | -0.0150..+0.0070 | 0.0150}

test drift-positive-worst {the same with the larger magnitude positive} -body {
    row [table swapped] "tt | 85.0 | 1.98 | -"
} -result {tt | 85.0 | 1.98 | -0.0050..+0.0200 | 0.0200}

test reference-row {the trim point drifts by nothing} -body {
    row [table good] "tt | 27.0 | 1.8 | +"
} -result {tt | 27.0 | 1.8 | +0.0000..+0.0000 | 0.0000}

test range-over-samples {the common-mode table spans both samples} -body {
    set text [table good]
    string range $text [string first "tt | 27.0" $text] [string first \n $text [string first "tt | 27.0" $text]]-1
} -result {tt | 27.0 | 1.8 | -0.010..+0.020 | -0.004..+0.006}

# INPUTS THAT MUST FAIL
test garbled-value {a reading that is not a number} -body {
    table garbled
} -returnCodes error -match glob -result {*reads nan*}

test missing-trim-point {no reading at 0.9 V} -body {
    table missing_point
} -returnCodes error -match glob -result {*no reading at the trim common mode*}

test missing-reference {no 27 C, 1.8 V run for a sample} -body {
    table no_reference
} -returnCodes error -match glob -result {*no 27 C, 1.8 V run*}

test missing-folder {no such folder} -body {
    table absent
} -returnCodes error -match glob -result {*no run folder given*}

set failed $::tcltest::numTests(Failed)
file delete -force $runs
cleanupTests
exit [expr {$failed > 0}]
