# Production gain trim: two chopped DC readings at the default code give the code to burn.

namespace eval ::kakvec::trim {
    variable target 40.0        ;# gain 40 setting
    variable step_pct 0.25      ;# nominal gain step per code
    variable default_code 16
    variable last_code 31
    namespace export gain needed pick
}

# A reading is one differential input and the averaged differential output, in volts.
proc ::kakvec::trim::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "trim: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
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
