# Production gain trim: two chopped DC readings at the default code give the code to burn.

namespace eval ::kakvec::trim {
    variable target 40.0        ;# gain 40 setting
    variable step_pct 0.25      ;# nominal gain step per code
    variable default_code 16
    variable last_code 31
    namespace export gain pick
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

# Code for a gain measured at the default code
proc ::kakvec::trim::pick {measured} {
    variable target
    variable step_pct
    variable default_code
    variable last_code
    set measured [number $measured "gain"]
    set error_pct [expr {($target / $measured - 1.0) * 100.0}]
    set shift [expr {round($error_pct / $step_pct)}]
    set code [expr {$default_code + $shift}]
    if {$code < 0 || $code > $last_code} {
        error [format "trim: gain %.4f needs code %d, outside 0 to %d" $measured $code $last_code]
    }
    return $code
}
