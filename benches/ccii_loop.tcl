#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] loops.tcl]
namespace path ::kakvec::loop
namespace upvar ::kakvec::loop amp_cell amp_cell core_cell core_cell comp_cell comp_cell amp_path amp_path sweep sweep
set ::kakvec::loop::bench ccii_loop
# At gains 1 and 12 the common-mode loop's first pole falls to 25 to 70 mHz.
set ::kakvec::loop::sweep "dec 20 1m 1g"

# NETS AND DEVICES
set gate_nets {gl gr}                   ;# M1/M2 gates in kakvec_amp, each OTA to the core
set ota_instance xotal
set ota_output_devices {xmpc2 xmps2 xmnc2 xmm2}
set output_nets {zl {g22l g44l} zr {g22r g44r}}   ;# Z nodes and the cascode gates that drive them
set input_nets {yl yr}                  ;# Y terminals
set sense_nets {sl sr}                  ;# R1 sense taps
set transfer_gain 40
set slope_frequency 10e3                ;# far below f0, where -phase/omega is flat

# GAIN OF THE RUN
if {![info exists env(SIGNOFF_GAIN)]} {
    fail "SIGNOFF_GAIN is not set"
}
set gain [number $env(SIGNOFF_GAIN) SIGNOFF_GAIN]
if {$gain != round($gain) || round($gain) ni {1 12 20 40}} {
    fail "SIGNOFF_GAIN is $env(SIGNOFF_GAIN), not one of 1, 12, 20, 40"
}
set gain [expr {round($gain)}]

# LOOP SPLIT
set netlist [cards [read_text $env(SIGNOFF_NETLIST)]]
set amp [cards [read_text [file join $::kakvec::loop::root ip $amp_cell.spice]]]
set core [single_instance $amp $amp_cell $core_cell]
# Both gates are broken, because R1 and its centre network couple the two loops into a
# differential and a common-mode loop. Cc and the gain-1 pole stay on the core side, so each
# loop is broken at the OTA output alone.
foreach net $gate_nets {
    set amp [split_net $amp $amp_cell $net [list is_instance_among [list $core_cell $comp_cell]]]
}

# Z current senses, between the cascodes and the R2 side
if {$gain == $transfer_gain} {
    foreach {net gates} $output_nets {
        set netlist [split_net $netlist $core_cell $net [list touches_any $gates]]
    }
}

write_text [file join $env(SIGNOFF_DIR) cells_split.spice] [join $netlist \n]\n
write_text [file join $env(SIGNOFF_DIR) amp_split.spice] [join $amp \n]\n

# OTA OUTPUT DEVICES
set library [concat $netlist $amp]
set ota_cell [dict get [element [lsearch -inline -regexp $amp "(?i)^$ota_instance\\s"]] model]
set devices {}
foreach name $ota_output_devices {
    set card [lsearch -inline -regexp [body $library $ota_cell] "(?i)^$name\\s"]
    if {$card eq ""} {
        fail "no device $name in $ota_cell"
    }
    lappend devices [list "$amp_path.$ota_instance" [element $card]]
}

# DECK
lassign $input_nets yl yr
lassign $sense_nets sl sr
set control [list "set num_threads=1" "op"]
lappend control {*}[saturation_lines ota $devices]
lassign $gate_nets gl
lappend control "let gate_v = v($amp_path.$gl)" "print gate_v"
lappend control {*}[mode_injection_lines $amp_path $gate_nets {1 -1} differential.txt [list \
    "let ota = v($amp_path.$gl)/(v($amp_path.$sl) - v($amp_path.$yl))" \
    "let ota_gain_db = 20*log10(abs(ota\[0\]))" \
    "print ota_gain_db"]]
lappend control {*}[mode_injection_lines $amp_path $gate_nets {1 1} common.txt]

# The transfer is split at the R1 sense taps: the X follower from Y to the taps holds the
# pole f0, and the conveyor from the taps to the current out of the cascodes holds fz.
if {$gain == $transfer_gain} {
    lassign [dict keys $output_nets] zl zr
    lappend control \
        "alter @vsp\[acmag\] = 0.5" \
        "alter @vsn\[acmag\] = 0.5" \
        "ac $sweep" \
        "let vy = v($amp_path.$yl) - v($amp_path.$yr)" \
        "let follower = (v($amp_path.$sl) - v($amp_path.$sr))/vy" \
        "let conveyor = (i(v.$amp_path.$core.v${zl}_split) - i(v.$amp_path.$core.v${zr}_split))/vy" \
        "let follower_re = real(follower)" \
        "let follower_im = imag(follower)" \
        "let conveyor_re = real(conveyor)" \
        "let conveyor_im = imag(conveyor)" \
        "wrdata transfer.txt follower_re follower_im conveyor_re conveyor_im"
}

set deck [join [list \
    "* CCII loops in antiphase and in phase at gain $gain" \
    [include_line $env(SIGNOFF_HEADER)] \
    [include_line [file join $env(SIGNOFF_DIR) cells_split.spice]] \
    [include_line [file join $env(SIGNOFF_DIR) amp_split.spice]] \
    [fixture "{vdd}"] \
    ".param gain=$gain" \
    ".control" {*}$control ".endc" ".end"] \n]
set values [run ccii_loop $deck]

# FIGURES
figure gain $gain %d
figure ota_margin_mv [smallest $values ota [llength $devices]] %.2f
figure gate_v [value $values gate_v] %.4f
figure ota_gain_db [value $values ota_gain_db] %.2f
set differential [judge [read_response [file join $env(SIGNOFF_DIR) differential.txt]]]
report $differential {pm_dm_deg dm_loop_db dm_loop_sign dm_fu_mhz dm_crossings} "the differential CCII loop"
set common [judge [read_response [file join $env(SIGNOFF_DIR) common.txt]]]
report $common {pm_cm_deg cm_loop_db cm_loop_sign cm_fu_mhz cm_crossings} "the common-mode CCII loop"
figure pm_deg [expr {min([dict get $differential margin], [dict get $common margin])}] %.2f
if {$gain != $transfer_gain} {
    exit 0
}
if {[dict exists $differential why] || [dict exists $common why]} {
    note "the current transfer is not taken from a loop that does not regulate"
    exit 0
}

# CCII CURRENT TRANSFER
# Each part is taken against the real part of its value at the lowest frequency, so R1 and
# the sign of the senses drop out. At the slope frequency, tau0 = -phase(follower)/omega and
# tauz = phase(conveyor/follower)/omega, and f0 and fz are 1/(2 pi tau). tau0 - tauz is then
# -phase(conveyor)/omega, the low-frequency slope of the whole transfer.
set rows [read_response [file join $env(SIGNOFF_DIR) transfer.txt] 2]
lassign [lindex $rows 0] - follower_dc - conveyor_dc conveyor_dc_im
set chosen [lindex $rows 0]
foreach row $rows {
    if {abs(log10([lindex $row 0] / $slope_frequency)) < abs(log10([lindex $chosen 0] / $slope_frequency))} {
        set chosen $row
    }
}
lassign $chosen frequency follower_re follower_im conveyor_re conveyor_im
set omega [expr {2 * acos(-1) * $frequency}]
set follower_phase [phase_between [list $follower_re $follower_im] [list $follower_dc 0]]
set conveyor_phase [phase_between [list $conveyor_re $conveyor_im] [list $conveyor_dc 0]]
if {abs($conveyor_phase) > 0.1 || abs($follower_phase) > 0.1} {
    fail "the transfer's phase at [format %.3g $frequency] Hz is past 0.1 rad, so the slope there is not the low-frequency one"
}
set tau0 [expr {-$follower_phase / $omega}]
set tauz [expr {($conveyor_phase - $follower_phase) / $omega}]
if {$tau0 <= 0} {
    fail "the X follower leads at [format %.3g $frequency] Hz, so f0 is not defined"
}

# DC transfer a side, near 1/R1 for a one-to-one copy
figure transfer_us [expr {0.5e6 * hypot($conveyor_dc, $conveyor_dc_im)}] %.4g
figure f0_mhz [expr {1e-6 / (2 * acos(-1) * $tau0)}] %.4g
if {$tauz > 0} {
    figure fz_mhz [expr {1e-6 / (2 * acos(-1) * $tauz)}] %.4g
} else {
    note "the conveyor lags the X follower (tauz [format %.2f [expr {1e9 * $tauz}]] ns), so it has no zero and fz is not printed"
}
figure tau0_tauz_ns [expr {-1e9 * $conveyor_phase / $omega}] %.3f
