package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set procedure [file join $root trim trim.tcl]
set cases [file join $root tests cases trim]
source $procedure

proc trimmed {name} {
    global cases
    set result [::kakvec::trim::code {*}[::kakvec::trim::read_readings [file join $cases $name.txt]]]
    return [format "code %d needed %d gain %.5f" \
        [dict get $result code] [dict get $result needed] [dict get $result gain]]
}

# KNOWN CODES
test code-16 {gain 40 with an output offset} -body {
    trimmed code_16
} -result {code 16 needed 16 gain 40.00000}

test code-0 {16 steps down} -body {
    trimmed code_0
} -result {code 0 needed 0 gain 41.66667}

test code-31 {15 steps up} -body {
    trimmed code_31
} -result {code 31 needed 31 gain 38.55422}

test order {the code 0 readings in the other order} -body {
    trimmed code_0_reversed
} -result {code 0 needed 0 gain 41.66667}

test readings-as-dicts {the same readings given directly} -body {
    dict get [::kakvec::trim::code {vout -0.796 vin -0.02075} {vin 0.02075 vout 0.804}] code
} -result 31

# CLAMPING
test clamp-low {a gain that needs code -28} -body {
    trimmed clamp_low
} -result {code 0 needed -28 gain 45.00000}

test clamp-high {a gain that needs code 60} -body {
    trimmed clamp_high
} -result {code 31 needed 60 gain 36.00000}

# GARBLED READINGS
test not-number {a letter O in an output} -body {
    trimmed not_number
} -returnCodes error -result {trim: first output is not a finite number: '0.6O25'}

test nan {an output of nan} -body {
    trimmed nan
} -returnCodes error -result {trim: second output is not a finite number: 'nan'}

test inf {an input of inf} -body {
    trimmed inf
} -returnCodes error -result {trim: first input is not a finite number: 'inf'}

test overflow {an output too large for a double} -body {
    trimmed overflow
} -returnCodes error -result {trim: first output is not a finite number: '1e400'}

test equal-inputs {two readings at the same input} -body {
    trimmed equal_inputs
} -returnCodes error -result {trim: the two inputs must differ by 100 uV or more}

test wrong-sign {outputs crossed} -body {
    trimmed wrong_sign
} -returnCodes error -match glob -result {trim: gain -40.* has the wrong sign}

test missing-field {a line with no output} -body {
    trimmed missing_field
} -returnCodes error -match glob -result {trim: line 2 of */missing_field.txt has 1 fields, vin and vout expected}

test missing-vout {a dict with no vout} -body {
    ::kakvec::trim::code {vin 0.015} {vin -0.015 vout -0.5975}
} -returnCodes error -result {trim: the first reading has no vout}

test not-dict {a reading that is a bare number} -body {
    ::kakvec::trim::code {vin 0.015 vout 0.6025} 0.6
} -returnCodes error -result {trim: the second reading is not a dict: '0.6'}

test one-reading {a file with one reading} -body {
    trimmed one_reading
} -returnCodes error -match glob -result {trim: 2 readings expected in */one_reading.txt, found 1}

test missing-file {no such file} -body {
    trimmed absent
} -returnCodes error -match glob -result {trim: cannot read */absent.txt}

# COMMAND LINE
test command {the code from a readings file} -body {
    exec [info nameofexecutable] $procedure [file join $cases code_31.txt]
} -result "code = 31\ngain = 38.55421686746988\nneeded = 31"

test command-garbled {an error and a non-zero exit} -body {
    exec [info nameofexecutable] $procedure [file join $cases nan.txt]
} -returnCodes error -match glob -result {trim: second output is not a finite number: 'nan'*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
