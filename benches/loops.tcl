source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::kakvec::loop {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench loop
    variable sweep "dec 20 0.1 1g"      ;# starts well below every first pole
    variable failing_margin -180.0      ;# printed where no margin exists
    variable amp_cell kakvec_amp
    variable core_cell kakvec_core
    variable comp_cell kakvec_comp
    variable amp_path xamp              ;# the macro's instance in macro.inc
}

# MESSAGES AND NUMBERS
proc ::kakvec::loop::fail {message} {
    variable bench
    puts stderr "$bench: $message"
    exit 1
}

proc ::kakvec::loop::note {message} {
    variable bench
    puts "$bench: $message"
}

proc ::kakvec::loop::number {value what} {
    if {![::kakvec::measure::is_number $value]} {
        fail "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc ::kakvec::loop::figure {name value {form %.5g}} {
    set value [number $value $name]
    if {$form eq "%d"} {
        set value [expr {round($value)}]
    }
    puts "$name = [format $form $value]"
}

proc ::kakvec::loop::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::kakvec::loop::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# NETLIST CARDS
# Continuations are joined, and comments are dropped, so every card is one element.
proc ::kakvec::loop::cards {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        regsub {\s[$;].*$} $line "" line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                fail "continuation line with no card before it: $line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc ::kakvec::loop::tokens {card} {
    regsub -all {\s*=\s*} $card = card
    return [regexp -all -inline {(?:[^\s\{]|\{[^\}]*\})+} $card]
}

# Card fields
proc ::kakvec::loop::element {card} {
    set words [tokens $card]
    set name [string tolower [lindex $words 0]]
    set kind [string index $name 0]
    set count 0
    switch -- $kind {
        x {
            set last [llength $words]
            for {set index [expr {[llength $words] - 1}]} {$index >= 1} {incr index -1} {
                if {[string first = [lindex $words $index]] < 0} {
                    set last $index
                    break
                }
            }
            set count [expr {$last - 1}]
        }
        m - e - g {set count 4}
        q {set count 3}
        r - c - l - v - i - d - b - f - h {set count 2}
    }
    set nodes [string tolower [lrange $words 1 $count]]
    set rest [lrange $words [expr {$count + 1}] end]
    return [dict create name $name kind $kind nodes $nodes model [string tolower [lindex $rest 0]] rest $rest]
}

proc ::kakvec::loop::card_of {element} {
    return [join [concat [list [dict get $element name]] [dict get $element nodes] [dict get $element rest]]]
}

# Subcircuit ranges and ports
proc ::kakvec::loop::subcircuits {cards} {
    set result {}
    set open ""
    set index 0
    foreach card $cards {
        set words [string tolower [tokens $card]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$open ne ""} {
                    fail "subcircuit [lindex $words 1] opens inside $open"
                }
                set open [lindex $words 1]
                set start $index
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0 && $word ne "params:"} {
                        lappend ports $word
                    }
                }
            }
            .ends {
                if {$open eq ""} {
                    fail ".ends with no subcircuit open"
                }
                dict set result $open [dict create first $start last $index ports $ports]
                set open ""
            }
        }
        incr index
    }
    if {$open ne ""} {
        fail "subcircuit $open has no .ends"
    }
    return $result
}

proc ::kakvec::loop::body {cards cell} {
    set found [subcircuits $cards]
    if {![dict exists $found $cell]} {
        fail "no subcircuit $cell in the netlist"
    }
    set range [dict get $found $cell]
    return [lrange $cards [expr {[dict get $range first] + 1}] [expr {[dict get $range last] - 1}]]
}

proc ::kakvec::loop::instances {cards cell model} {
    set result {}
    foreach card [body $cards $cell] {
        set one [element $card]
        if {[dict get $one kind] eq "x" && [dict get $one model] eq $model} {
            lappend result [dict get $one name]
        }
    }
    return $result
}

proc ::kakvec::loop::single_instance {cards cell model} {
    set found [instances $cards $cell $model]
    if {[llength $found] != 1} {
        fail "$cell holds [llength $found] instances of $model, where one is needed"
    }
    return [lindex $found 0]
}

# NET SPLIT
# The elements on net that the test accepts move to net_split, and the two sides are joined
# by a zero voltage source vnet_split (from the moved side to the rest) and an open current
# source inet_split into the rest, so the circuit is unchanged until a probe is switched on.
proc ::kakvec::loop::split_net {cards cell net test} {
    set net [string tolower $net]
    set found [subcircuits $cards]
    if {![dict exists $found $cell]} {
        fail "no subcircuit $cell in the netlist"
    }
    set first [dict get $found $cell first]
    set last [dict get $found $cell last]
    set moved "${net}_split"
    set kept 0
    set load 0
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set one [element [lindex $cards $index]]
        if {$moved in [dict get $one nodes]} {
            fail "net $moved already exists in $cell"
        }
        if {$net ni [dict get $one nodes]} {
            continue
        }
        if {[{*}$test $one]} {
            set nodes {}
            foreach node [dict get $one nodes] {
                lappend nodes [expr {$node eq $net ? $moved : $node}]
            }
            dict set one nodes $nodes
            lset cards $index [card_of $one]
            incr load
        } else {
            incr kept
        }
    }
    if {$kept == 0 && $load == 0} {
        fail "no net $net in $cell"
    }
    if {$kept == 0 || $load == 0} {
        fail "net $net in $cell splits into $kept driver and $load load elements, where both sides need one"
    }
    set probes [list "v$moved $moved $net dc 0 ac 0" "i$moved 0 $net dc 0 ac 0"]
    return [linsert $cards $last {*}$probes]
}

# Split tests
proc ::kakvec::loop::is_instance_of {model one} {
    return [expr {[dict get $one kind] eq "x" && [dict get $one model] eq $model}]
}

proc ::kakvec::loop::is_instance_among {models one} {
    return [expr {[dict get $one kind] eq "x" && [dict get $one model] in $models}]
}

proc ::kakvec::loop::touches_any {nets one} {
    foreach node [dict get $one nodes] {
        if {$node in $nets} {
            return 1
        }
    }
    return 0
}

# DEVICES
# Leaf devices on a net, searched down through the subcircuits that the cards define.
# Returns the hierarchical path, the element and the net's local name for each.
proc ::kakvec::loop::devices_on {cards cell net path} {
    set found [subcircuits $cards]
    set result {}
    foreach card [body $cards $cell] {
        set one [element $card]
        set nodes [dict get $one nodes]
        if {$net ni $nodes} {
            continue
        }
        set kind [dict get $one kind]
        set model [dict get $one model]
        if {$kind eq "x" && [dict exists $found $model]} {
            set ports [dict get $found $model ports]
            foreach node $nodes port $ports {
                if {$node eq $net} {
                    lappend result {*}[devices_on $cards $model $port "$path.[dict get $one name]"]
                }
            }
        } elseif {$kind in {x m}} {
            lappend result [list $path $one $net]
        }
    }
    return $result
}

# Operating-point name, one level inside the kit's wrapper subcircuit
proc ::kakvec::loop::op_name {path one} {
    set name [dict get $one name]
    if {[dict get $one kind] eq "m"} {
        return "@m.$path.$name"
    }
    return "@m.$path.$name.m[dict get $one model]"
}

# Saturation margins in mV
proc ::kakvec::loop::saturation_lines {name devices} {
    set lines {}
    set index 0
    foreach device $devices {
        lassign $device path one
        set op [op_name $path $one]
        lappend lines "let ${name}_$index = 1e3*(abs($op\[vds\]) - abs($op\[vdsat\]))" "print ${name}_$index"
        incr index
    }
    return $lines
}

proc ::kakvec::loop::smallest {values name count} {
    set least ""
    for {set index 0} {$index < $count} {incr index} {
        set value [number [value $values ${name}_$index] ${name}_$index]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# DECKS AND RUNS
proc ::kakvec::loop::include_line {path} {
    return ".include \"$path\""
}

proc ::kakvec::loop::run {name text} {
    global env
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    write_text $path $text
    set here [pwd]
    cd $env(SIGNOFF_DIR)
    set status [catch {exec ngspice -b $path 2>@1} log]
    cd $here
    write_text [file join $env(SIGNOFF_DIR) $name.log] $log
    if {$status} {
        fail "ngspice failed on $name, see $name.log"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|singular matrix|timestep too small|iteration limit|no such vector|could not find|unknown (device|model|subckt)} $line]} {
            fail "ngspice reported '[string trim $line]' on $name"
        }
    }
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

proc ::kakvec::loop::value {values key} {
    if {![dict exists $values $key]} {
        fail "no $key in the simulation's output"
    }
    return [dict get $values $key]
}

# DOUBLE INJECTION
# Middlebrook's voltage and current injection at split nets, T = (Tv Ti - 1)/(Tv + Ti + 2),
# written as real and imaginary parts against frequency. Matched loops split at several nets
# are driven together with signs (1 1 in phase, 1 -1 in antiphase), and each injection is
# projected on that mode: Tv = -sum(s v(driver))/sum(s v(load)), and with s ampere into each
# driver side, Ti = -(n + sum(s i(v)))/sum(s i(v)) for n nets. One net with sign 1 is the
# plain loop. The lines in voltage run in the plot of the voltage injection.
proc ::kakvec::loop::mode_injection_lines {path nets signs file {voltage {}}} {
    variable sweep
    if {[llength $nets] != [llength $signs] || [llength $nets] < 1} {
        fail "a mode needs one sign for each of one or more nets"
    }
    set on {}
    set off {}
    set driver {}
    set load {}
    set current {}
    set sum {}
    foreach net $nets sign $signs {
        if {$sign ni {1 -1}} {
            fail "mode sign '$sign' is not 1 or -1"
        }
        set phase [expr {$sign > 0 ? 0 : 180}]
        set vsource "v.$path.v${net}_split"
        set isource "i.$path.i${net}_split"
        lappend on \
            "alter @$vsource\[acmag\] = 1" "alter @$vsource\[acphase\] = $phase"
        lappend current \
            "alter @$isource\[acmag\] = 1" "alter @$isource\[acphase\] = $phase"
        lappend off \
            "alter @$vsource\[acmag\] = 0" "alter @$vsource\[acphase\] = 0" \
            "alter @$isource\[acmag\] = 0" "alter @$isource\[acphase\] = 0"
        set term [expr {$sign > 0 ? ($driver eq "" ? "" : " + ") : " - "}]
        append driver "$term v($path.$net)"
        append load "$term v($path.${net}_split)"
        append sum "$term i($vsource)"
    }
    return [list \
        {*}$on \
        "ac $sweep" \
        "let tv = -($driver)/($load)" \
        {*}$voltage \
        "set voltage_plot = \$curplot" \
        {*}$off \
        {*}$current \
        "ac $sweep" \
        "let isum = $sum" \
        "let ti = -([llength $nets] + isum)/isum" \
        "let tvc = {\$voltage_plot}.tv" \
        "let t = (tvc*ti - 1)/(tvc + ti + 2)" \
        "let t_re = real(t)" \
        "let t_im = imag(t)" \
        "wrdata $file t_re t_im" \
        {*}$off]
}

proc ::kakvec::loop::injection_lines {path net file {voltage {}}} {
    return [mode_injection_lines $path [list $net] {1} $file $voltage]
}

# Loop data from wrdata
proc ::kakvec::loop::read_response {path {pairs 1}} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[llength $words] != 4 * $pairs} {
            fail "[file tail $path] has a line of [llength $words] columns: $line"
        }
        set row [list [number [lindex $words 0] frequency]]
        foreach {- value} $words {
            lappend row [number $value "value in [file tail $path]"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 20} {
        fail "[file tail $path] holds only [llength $rows] points"
    }
    return $rows
}

# MARGIN RULES
# The margin is 180 + phase at every crossing of |T| = 1, with the phase unwrapped from the
# lowest frequency, and the worst of them is printed. A loop whose DC gain is negative
# (positive feedback) or below 1 has no margin and gets the failing value.
proc ::kakvec::loop::judge {rows} {
    variable failing_margin
    set phases {}
    set levels {}
    set previous ""
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} {
            fail "loop gain is zero at [format %.4g $frequency] Hz"
        }
        set raw [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$previous eq ""} {
            set phase $raw
        } else {
            set step [expr {$raw - $previous_raw}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            set phase [expr {$previous + $step}]
        }
        set previous $phase
        set previous_raw $raw
        lappend phases $phase
        lappend levels [expr {log10($magnitude)}]
    }

    lassign [lindex $rows 0] lowest real
    set dc_phase [lindex $phases 0]
    set off_axis [expr {min(abs($dc_phase), 180.0 - abs($dc_phase))}]
    if {$off_axis > 45.0} {
        fail "loop phase at [format %.3g $lowest] Hz is [format %.1f $dc_phase] deg, so the sweep starts above the first pole and the DC sign is unknown"
    }
    set result [dict create dc_db [expr {20.0 * [lindex $levels 0]}] sign [expr {$real > 0 ? 1 : -1}]]

    set crossings {}
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set before [lindex $levels [expr {$index - 1}]]
        set after [lindex $levels $index]
        if {($before > 0) == ($after > 0)} {
            continue
        }
        set fraction [expr {$before / ($before - $after)}]
        set low [expr {log10([lindex $rows [expr {$index - 1}] 0])}]
        set high [expr {log10([lindex $rows $index 0])}]
        set phase_before [lindex $phases [expr {$index - 1}]]
        set phase_after [lindex $phases $index]
        set frequency [expr {pow(10.0, $low + $fraction * ($high - $low))}]
        set phase [expr {$phase_before + $fraction * ($phase_after - $phase_before)}]
        lappend crossings [list $frequency [expr {180.0 + $phase}]]
    }
    dict set result crossings [llength $crossings]

    if {[dict get $result sign] < 0} {
        dict set result margin $failing_margin
        dict set result why "the DC loop gain is negative (positive feedback)"
    } elseif {[dict get $result dc_db] < 0} {
        dict set result margin $failing_margin
        dict set result why "the DC loop gain is below 1, so the loop does not regulate"
    } elseif {![llength $crossings]} {
        fail "|T| never crosses 1 up to [format %.3g [lindex $rows end 0]] Hz"
    } else {
        set worst [lindex [lsort -real -index 1 $crossings] 0]
        dict set result margin [lindex $worst 1]
        dict set result fu [lindex $worst 0]
    }
    if {[llength $crossings] && ![dict exists $result fu]} {
        dict set result fu [lindex $crossings 0 0]
    }
    return $result
}

# Figures of one loop
proc ::kakvec::loop::report {verdict names label} {
    variable failing_margin
    lassign $names margin_name db_name sign_name fu_name crossings_name
    figure $db_name [dict get $verdict dc_db] %.2f
    figure $sign_name [dict get $verdict sign] %d
    if {[dict exists $verdict fu]} {
        figure $fu_name [expr {[dict get $verdict fu] / 1e6}] %.4g
    }
    figure $crossings_name [dict get $verdict crossings] %d
    figure $margin_name [dict get $verdict margin] %.2f
    if {[dict exists $verdict why]} {
        note "$label has no phase margin because [dict get $verdict why], so $margin_name is given as [format %.0f $failing_margin] deg"
    }
}

# Phase of one complex value against another
proc ::kakvec::loop::phase_between {value reference} {
    lassign $value re im
    lassign $reference re0 im0
    return [expr {atan2($im * $re0 - $re * $im0, $re * $re0 + $im * $im0)}]
}

# FIXTURE
# The whole macro with its blocks, clocks held in one chop state
proc ::kakvec::loop::fixture {level} {
    variable root
    return [join [list \
        [include_line "$root/benches/macro.inc"] \
        [include_line "$root/benches/selects.inc"] \
        "vdda vdda 0 {vdd}" \
        "vsp sp 0 dc {vcm} ac 0" \
        "vsn sn 0 dc {vcm} ac 0 180" \
        "vck ck 0 $level" \
        "vckin ckin 0 $level"] \n]
}
