package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root doc datasheet_table.tcl]
set cases [file join $root tests cases datasheet]
set sheet [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_[pid].md]

# Include paths in a configuration are taken from the project root
cd $root

proc generate {{template datasheet.md} {values good_values.csv}} {
    global script cases sheet
    file copy -force [file join $cases $template] $sheet
    exec tclsh $script $sheet "test run" \
        [file join $cases kakvec.toml] [file join $cases good_table.md] [file join $cases $values] \
        [file join $cases kakvec_core.toml] [file join $cases core_table.md] [file join $cases core_values.csv] 2>@1
    set channel [open $sheet]
    set text [read $channel]
    close $channel
    return $text
}

# Every generated row that starts with these words
proc rows {text words} {
    set found {}
    foreach line [split $text \n] {
        if {[string first "| $words |" $line] == 0} {
            lappend found $line
        }
    }
    return $found
}

# KNOWN ANSWERS
test largest-first {the largest value comes first in the file, Typ is the mean of the four tt samples} -body {
    rows [generate] "gain error after trim"
} -result {{| gain error after trim | tt, ss_cold, ff_hot; temp = -20, 85; 2 samples | -0.3 | 0.15 | 0.4 | % | at least -0.5, at most 0.5 | met | extracted core, other blocks schematic | test run |}}

test smallest-first {the smallest value comes first, Typ is the tt value and not the mean} -body {
    rows [generate] "pole"
} -result {{| pole | tt, ss_cold, ff_hot | 1.2 | 1.4 | 1.9 | MHz | at least 2 | missed | extracted core, other blocks schematic | test run |}}

test statistic-row {mean - 3 sigma and mean + 3 sigma, Typ their mean} -body {
    rows [generate] {input offset, \|mean\| + 3 sigma}
} -result {{| input offset, \|mean\| + 3 sigma | tt; 30 samples, 3sigma | 10 | 20 | 30 | uV | at least -100, at most 100 | met | extracted core, other blocks schematic | test run |}}

test shared-words {two rows with the same words keep signoff's order} -body {
    rows [generate] "magnitude error at 78 kHz"
} -result {{| magnitude error at 78 kHz | tt | -0.03 | -0.03 | -0.03 | dB | at least -1, at most 1 | met | extracted core, other blocks schematic | test run |} {| magnitude error at 78 kHz | tt, ss_cold, ff_hot | -0.05 | -0.03 | -0.02 | dB | at least -1, at most 1 | met | extracted core, other blocks schematic | test run |}}

test not-measured {a row with no values, its view from the bench} -body {
    set text [generate]
    concat [rows $text "model against the transistors"] [rows $text "logic bench"]
} -result {{| model against the transistors | tt, ss_cold, ff_hot |  | not measured |  | % | at least -1, at most 1 | not measured | model | test run |} {| logic bench | zero-delay RTL, no corner |  | not measured |  |  | at most 0 | not measured | RTL | test run |}}

test core-view {rows of the core configuration} -body {
    rows [generate] "booster phase margin, core alone"
} -result {{| booster phase margin, core alone | tt | 62.2 | 62.2 | 62.2 | deg | at least 45 | met | Magic extraction | test run |}}

test text-kept {only the text between the markers is replaced, and a second run changes nothing} -body {
    set first [generate]
    file copy -force $sheet $sheet.first
    exec tclsh $script $sheet.first "test run" \
        [file join $cases kakvec.toml] [file join $cases good_table.md] [file join $cases good_values.csv] \
        [file join $cases kakvec_core.toml] [file join $cases core_table.md] [file join $cases core_values.csv]
    set channel [open $sheet.first]
    set second [read $channel]
    close $channel
    file delete $sheet.first
    list [string equal $first $second] [string match "# Datasheet\n\nText above the table.\n\n<!-- characteristics:*" $first] \
        [string match "*\n<!-- end of characteristics -->\n\nText below the table.\n" $first] [string match "*stale table*" $first] \
        [regexp -all -line {^\| .* \| test run \|$} $first]
} -result {1 1 1 0 8}

# INPUTS THAT MUST FAIL
test garbled-line {a values line with three fields} -body {
    generate datasheet.md garbled_values.csv
} -returnCodes error -match glob -result {*line 21 of *garbled_values.csv cannot be read*}

test nan-value {a value that is not a finite number} -body {
    generate datasheet.md nan_values.csv
} -returnCodes error -match glob -result {*line 21 of *nan_values.csv cannot be read*}

test missing-marker {no end marker} -body {
    generate no_end_marker.md
} -returnCodes error -match glob -result {*has no line '<!-- end of characteristics -->'*}

test missing-file {no values file} -body {
    generate datasheet.md absent.csv
} -returnCodes error -match glob -result {*no values file at *absent.csv*}

test figure-without-values {table.md gives a figure that values.csv lacks} -body {
    generate datasheet.md no_pole_values.csv
} -returnCodes error -match glob -result {*row pole has a figure in *good_table.md and no entry in *no_pole_values.csv*}

test row-not-in-table {a run of another configuration, whose table lacks a row} -body {
    file copy -force [file join $cases datasheet.md] $sheet
    exec tclsh $script $sheet "test run" \
        [file join $cases kakvec.toml] [file join $cases no_pole_table.md] [file join $cases no_pole_values.csv] 2>@1
} -returnCodes error -match glob -result {*row pole of *kakvec.toml is not in *no_pole_table.md*}

set failed $::tcltest::numTests(Failed)
file delete -force $sheet
cleanupTests
exit [expr {$failed > 0}]
