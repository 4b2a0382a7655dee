#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] loops.tcl]
namespace path ::kakvec::loop
namespace upvar ::kakvec::loop amp_cell amp_cell core_cell core_cell amp_path amp_path
set ::kakvec::loop::bench booster_loop

# NETS
# Each booster output in kakvec_core with the cascode gates that S3 or S4 pass it to. The
# elements that touch the output and one of these gates are the load side, and everything
# else on the output stays with the booster.
set boosters {
    n left  ganl {g22l g22r}
    n right ganr {g22l g22r}
    p left  gapl {g44l g44r}
    p right gapr {g44l g44r}
}
set states {high "{vdd}" low 0}        ;# ck and ckin levels: S1 to S4 on c1, or on c2
set flavours {n A_N p A_P}

# With "core" the netlist holds the core alone, and the other blocks come from ip/.
set core_alone [expr {[lindex $argv 0] eq "core"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$core_alone)} {
    fail "the only argument taken is \"core\", not '$argv'"
}

# BLOCKS
set netlist [cards [read_text $env(SIGNOFF_NETLIST)]]
set amp [cards [read_text [file join $::kakvec::loop::root ip $amp_cell.spice]]]
set core [single_instance $amp $amp_cell $core_cell]
set handed [subcircuits $netlist]
if {![dict exists $handed $core_cell]} {
    fail "the netlist holds no $core_cell"
}
set blocks {}
foreach card [body $amp $amp_cell] {
    set one [element $card]
    if {[dict get $one kind] eq "x" && [dict get $one model] ni $blocks} {
        lappend blocks [dict get $one model]
    }
}
set includes {}
set others $amp
foreach block $blocks {
    if {[dict exists $handed $block]} {
        continue
    }
    if {!$core_alone} {
        fail "the netlist holds no $block"
    }
    set path [file join $::kakvec::loop::root ip $block.spice]
    lappend includes [include_line $path]
    lappend others {*}[cards [read_text $path]]
}

# LOOP SPLITS AND INPUT DEVICES
# The input device of each booster is the nfet with its drain on the booster output. An
# extracted netlist may list drain and source either way round, so both are tried.
foreach {flavour side net gates} $boosters {
    set netlist [split_net $netlist $core_cell $net [list touches_any $gates]]
}
set library [concat $netlist $others]
foreach {flavour side net gates} $boosters {
    set inputs {}
    foreach device [devices_on $library $core_cell $net "$amp_path.$core"] {
        lassign $device path one local
        lassign [dict get $one nodes] drain gate source
        if {[string match *nfet* [dict get $one model]] && $gate ne $local && $local in [list $drain $source]} {
            lappend inputs $device
        }
    }
    if {![llength $inputs]} {
        fail "no nfet has its drain on $net, so the input device of the $flavour $side booster is not found"
    }
    set input($flavour,$side) $inputs
}
write_text [file join $env(SIGNOFF_DIR) cells_split.spice] [join $netlist \n]\n

# RUNS, ONE A CHOP STATE
foreach {state level} $states {
    set control [list "set num_threads=1" "op"]
    foreach {flavour side net gates} $boosters {
        lappend control {*}[saturation_lines sat_${flavour}_$side $input($flavour,$side)]
    }
    foreach {flavour side net gates} $boosters {
        lappend control {*}[injection_lines "$amp_path.$core" $net ${flavour}_${side}_$state.txt]
    }
    set deck [join [list \
        "* Booster loops, ck $state" \
        [include_line $env(SIGNOFF_HEADER)] \
        [include_line [file join $env(SIGNOFF_DIR) cells_split.spice]] \
        {*}$includes \
        [include_line [file join $::kakvec::loop::root ip $amp_cell.spice]] \
        [fixture $level] \
        ".control" {*}$control ".endc" ".end"] \n]
    set values($state) [run booster_$state $deck]
}

# FIGURES
foreach {flavour name} $flavours {
    set worst ""
    set saturation ""
    foreach {state level} $states {
        foreach {kind side net gates} $boosters {
            if {$kind ne $flavour} {
                continue
            }
            set label ${flavour}_${side}_$state
            set margin [smallest $values($state) sat_${flavour}_$side [llength $input($flavour,$side)]]
            figure ${label}_sat_mv $margin %.1f
            if {$saturation eq "" || $margin < $saturation} {
                set saturation $margin
            }
            set verdict [judge [read_response [file join $env(SIGNOFF_DIR) $label.txt]]]
            report $verdict [list ${label}_pm_deg ${label}_loop_db ${label}_loop_sign ${label}_fu_mhz ${label}_crossings] "$name $side, ck $state"
            if {$worst eq "" || [dict get $verdict margin] < [dict get $worst margin]} {
                set worst $verdict
                set worst_label "$side side, ck $state"
            }
        }
    }
    note "the worst $name loop is the $worst_label"
    figure sat_${flavour}_mv $saturation %.1f
    report $worst [list pm_${flavour}_deg loop_${flavour}_db loop_${flavour}_sign fu_${flavour}_mhz crossings_$flavour] "$name, $worst_label"
    set margins($flavour) [dict get $worst margin]
}
figure pm_deg [expr {min($margins(n), $margins(p))}] %.2f
