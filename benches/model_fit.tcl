source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::kakvec::model {
    variable names {gain step_pct tau0_ns tauz_ns rout_kohm cout_pf}
    variable default_code 16
    variable last_code 31
}

proc ::kakvec::model::number {value what} {
    if {![::kakvec::measure::is_number $value]} {
        error "model: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# GAIN
# Each chop state is read from two input levels, so the offset drops out, and the chopped
# gain is the mean of the two states.
proc ::kakvec::model::chopped_gain {state_a state_b} {
    set gains {}
    foreach state [list $state_a $state_b] {
        if {[llength $state] != 4} {
            error "model: a chop state needs vin and vout at two levels, got '$state'"
        }
        lappend gains [::kakvec::trim::gain {*}$state]
    }
    return [expr {0.5 * ([lindex $gains 0] + [lindex $gains 1])}]
}

# Step a code about the default, from the two ends of the trim range
proc ::kakvec::model::step_pct {gain_first gain_default gain_last} {
    variable last_code
    set gain_first [number $gain_first "gain at code 0"]
    set gain_default [number $gain_default "gain at the default code"]
    set gain_last [number $gain_last "gain at the last code"]
    if {$gain_default <= 0 || $gain_last <= $gain_first} {
        error "model: the gain does not rise with the trim code ($gain_first to $gain_last)"
    }
    return [expr {100.0 * ($gain_last - $gain_first) / ($last_code * $gain_default)}]
}

# CCII TRANSFER
# tau0 from f0, tauz from the printed difference tau0 - tauz
proc ::kakvec::model::time_constants {f0_mhz tau0_tauz_ns} {
    set f0_mhz [number $f0_mhz f0_mhz]
    set difference [number $tau0_tauz_ns tau0_tauz_ns]
    if {$f0_mhz <= 0} {
        error "model: f0 of $f0_mhz MHz is not positive"
    }
    set tau0 [expr {1e3 / (2.0 * acos(-1) * $f0_mhz)}]
    return [list $tau0 [expr {$tau0 - $difference}]]
}

# PARAMETER FILE
proc ::kakvec::model::write_params {path values} {
    variable names
    set text ""
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model: no value for $name"
        }
        append text "$name [format %.9g [number [dict get $values $name] $name]]\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# "name = value" lines of a run, every name asked for present and a number
proc ::kakvec::model::figures {text names what} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model: $what printed no $name"
        }
        dict set result $name [number [dict get $values $name] "$name of $what"]
    }
    return $result
}

# Difference of the model from the transistors, in per cent of the transistors
proc ::kakvec::model::error_pct {model transistors} {
    set model [number $model "the model's value"]
    set transistors [number $transistors "the transistors' value"]
    if {$transistors == 0} {
        error "model: the transistors' value is zero"
    }
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}
