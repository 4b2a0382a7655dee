#!/usr/bin/env tclsh
# Trim search for one corner and sample, run by signoff with the corner's header and the cells' netlist.

source [file join [file dirname [file normalize [info script]]] .. trim trim.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set input 0.015                ;# differential input for each reading

# DECK TEXT
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The same netlist in every deck, so a mismatch sample draws the same devices each time
proc deck {title header body} {
    global root env
    return "* $title\n$header\n.include \"$env(SIGNOFF_NETLIST)\"\n.include \"$root/benches/macro.inc\"\n.include \"$root/benches/selects.inc\"\n.include \"$root/ip/kakvec_amp.spice\"\n$body\n.end\n"
}

proc values_of {log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

proc run {name text} {
    global folder
    set path [file join $folder $name.sp]
    write_text $path $text
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        write_text [file join $folder $name.log] $log
        error "trim: ngspice failed on $name"
    }
    write_text [file join $folder $name.log] $log
    return [values_of $log]
}

proc value {values key} {
    if {![dict exists $values $key]} {
        error "trim: no $key in the simulation's output"
    }
    return [dict get $values $key]
}

# CHOPPED READINGS
# One whole chop period is averaged after the first half period. At the default reltol a
# reading moved by up to 0.13 % with the step limit. At 5e-4 it reads within 0.002 % of 1e-4.
set stimulus {
.option reltol=5e-4
vdda vdda 0 {vdd}
vdiff vdiff 0 0
vcmi cmi 0 {vcm}
esp sp cmi vdiff 0 0.5
esn sn cmi vdiff 0 -0.5
vck ck 0 pulse(0 {vdd} 0 2n 2n {25u-2n} 50u)
vckin ckin 0 pulse(0 {vdd} 0 2n 2n {25u-2n} 50u)
}

# Sources are altered rather than parameters, so the mismatch sample stays put
proc setting {code vin supply} {
    set text ""
    for {set one 0} {$one <= $::kakvec::trim::last_code} {incr one} {
        append text "alter vt$one dc=[expr {$one == $code ? $supply : 0}]\n"
    }
    append text "alter vdiff dc=$vin\n"
    return $text
}

proc chopped_control {codes supply} {
    global input
    set text ".control\nset num_threads=1\n"
    foreach code $codes {
        foreach sign {plus minus} vin [list $input -$input] {
            append text "[setting $code $vin $supply]tran 1u 75u\nlet vd = v(outp) - v(outn)\n"
            append text "meas tran v_${sign}_$code avg vd from=25u to=75u\n"
            append text "let points_${sign}_$code = length(time)\nprint points_${sign}_$code\n"
        }
    }
    return "$text.endc"
}

set header [read_text $env(SIGNOFF_HEADER)]
regsub -all -line {^\.temp .*$} $header ".temp 27" header_trim
regsub -all -line {^\.param vdd=.*$} $header_trim ".param vdd=1.8" header_trim

# CODE AT 27 C AND 1.8 V
set default $::kakvec::trim::default_code
set values [run trim_point [deck "trim point" $header_trim "$stimulus\n[chopped_control $default 1.8]"]]
set measured [::kakvec::trim::gain $input [value $values v_plus_$default] -$input [value $values v_minus_$default]]
set code [::kakvec::trim::pick $measured]
puts "trim_gain = $measured"
puts "code_needed = [::kakvec::trim::needed $measured]"
puts "code = $code"

# GAIN AND STEPS AT THE ROW'S CONDITIONS
# The trimmed code is read chopped. The steps and the untrimmed gain come from a DC sweep
# of the input at each code in the same run, unchopped in the crossed state because the
# clock sources start low. One sweep of both inputs needs one operating point from scratch
# where two separate points need two. The untrimmed gain is the chopped one scaled by the
# static ratio of the two codes.
set statics {}
foreach one [list [expr {$code - 1}] $code [expr {$code + 1}] $default] {
    if {$one >= 0 && $one <= $::kakvec::trim::last_code} {
        lappend statics $one
    }
}
set statics [lsort -unique -integer $statics]
set control [string range [chopped_control $code $env(SIGNOFF_VDD)] 0 end-5]
foreach one $statics {
    append control "[setting $one 0 $env(SIGNOFF_VDD)]dc vdiff -$input $input [expr {2 * $input}]\n"
    append control "let vd = v(outp) - v(outn)\nlet s_plus_$one = vd\[1\]\nlet s_minus_$one = vd\[0\]\nprint s_plus_$one s_minus_$one\n"
}
append control ".endc"
set values [run trim_check [deck "trim check" $header "$stimulus\n$control"]]

set trimmed [::kakvec::trim::gain $input [value $values v_plus_$code] -$input [value $values v_minus_$code]]
puts "points = [expr {max(int([value $values points_plus_$code]), int([value $values points_minus_$code]))}]"
foreach one $statics {
    set static_gain($one) [::kakvec::trim::gain $input [value $values s_plus_$one] -$input [value $values s_minus_$one]]
}
set untrimmed [expr {$trimmed * $static_gain($default) / $static_gain($code)}]
set target $::kakvec::trim::target
puts [format "gain_err_pct = %.5f" [expr {($trimmed / $target - 1.0) * 100.0}]]
puts [format "untrimmed_err_pct = %.5f" [expr {($untrimmed / $target - 1.0) * 100.0}]]

# The untrimmed gain stands for the default code at the row's conditions, so against the
# reading at the trim point it is the drift of the part from there.
puts [format "drift_pct = %.5f" [expr {($untrimmed / $measured - 1.0) * 100.0}]]

if {[info exists static_gain([expr {$code - 1}])]} {
    puts [format "step_down_pct = %.5f" [expr {($static_gain($code) / $static_gain([expr {$code - 1}]) - 1.0) * 100.0}]]
}
if {[info exists static_gain([expr {$code + 1}])]} {
    puts [format "step_up_pct = %.5f" [expr {($static_gain([expr {$code + 1}]) / $static_gain($code) - 1.0) * 100.0}]]
}
