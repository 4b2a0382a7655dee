# Production gain trim: two chopped DC readings at the default code give the code to burn.

namespace eval ::kakvec::trim {
    variable target 40.0        ;# gain 40 setting
    variable step_pct 0.25      ;# nominal gain step per code
    variable default_code 16
    variable last_code 31
    namespace export gain needed pick code read_readings
}

# A reading is one differential input and the averaged differential output, in volts.
# Values are converted by scan, because expr takes 010 as octal. A value too large for a
# double (1e400) converts to Inf and is refused.
proc ::kakvec::trim::number {value what} {
    if {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        set result [scan $value %g]
        if {![string match -nocase *inf* $result]} {
            return $result
        }
    }
    error "trim: $what is not a finite number: '$value'"
}

# Gain from two readings, so the offset drops out
proc ::kakvec::trim::gain {vin_a vout_a vin_b vout_b} {
    set vin_a [number $vin_a "first input"]
    set vout_a [number $vout_a "first output"]
    set vin_b [number $vin_b "second input"]
    set vout_b [number $vout_b "second output"]
    if {abs($vin_a - $vin_b) < 1e-4} {
        error "trim: the two inputs must differ by 100 uV or more"
    }
    set measured [expr {($vout_a - $vout_b) / ($vin_a - $vin_b)}]
    if {$measured <= 0} {
        error "trim: gain $measured has the wrong sign"
    }
    return $measured
}

# Code for a gain measured at the default code, before clamping
proc ::kakvec::trim::needed {measured} {
    variable target
    variable step_pct
    variable default_code
    set measured [number $measured "gain"]
    set error_pct [expr {($target / $measured - 1.0) * 100.0}]
    return [expr {$default_code + round($error_pct / $step_pct)}]
}

# Code to burn. A part that needs a code beyond either end gets that end, and
# the final gain test decides whether it ships.
proc ::kakvec::trim::pick {measured} {
    variable last_code
    set code [needed $measured]
    return [expr {min(max($code, 0), $last_code)}]
}

# TESTER ENTRY
proc ::kakvec::trim::field {reading name which} {
    if {[catch {dict size $reading}]} {
        error "trim: the $which reading is not a dict: '$reading'"
    }
    if {![dict exists $reading $name]} {
        error "trim: the $which reading has no $name"
    }
    return [dict get $reading $name]
}

# Each reading is a dict of vin and vout. Returns the code with the gain and the code
# needed before clamping.
proc ::kakvec::trim::code {first second} {
    set measured [gain [field $first vin first] [field $first vout first] \
        [field $second vin second] [field $second vout second]]
    return [dict create code [pick $measured] gain $measured needed [needed $measured]]
}

# The tester writes one reading a line as "vin vout". Blank lines and lines that start
# with # are skipped.
proc ::kakvec::trim::read_readings {path} {
    if {[catch {open $path r} channel]} {
        error "trim: cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set readings {}
    set row 0
    foreach line $lines {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2} {
            error "trim: line $row of $path has [llength $fields] fields, vin and vout expected"
        }
        lappend readings [dict create vin [lindex $fields 0] vout [lindex $fields 1]]
    }
    if {[llength $readings] != 2} {
        error "trim: 2 readings expected in $path, found [llength $readings]"
    }
    return $readings
}

# benches/trim.tcl has the same tail, so whole paths are compared
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh trim.tcl readings.txt"
        exit 2
    }
    if {[catch {::kakvec::trim::code {*}[::kakvec::trim::read_readings [lindex $argv 0]]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}
