#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] loops.tcl]
namespace path ::kakvec::loop
namespace upvar ::kakvec::loop amp_cell amp_cell core_cell core_cell amp_path amp_path
set ::kakvec::loop::bench cmfb_loop

# NETS
set control_net vcmfb                   ;# kakvec_amp, CMFB output to the core's M4b gates
set sense_net cm                        ;# R2 midpoint

# LOOP SPLIT
set amp [cards [read_text [file join $::kakvec::loop::root ip $amp_cell.spice]]]
set amp [split_net $amp $amp_cell $control_net [list is_instance_of $core_cell]]
write_text [file join $env(SIGNOFF_DIR) amp_split.spice] [join $amp \n]\n

# DECK
set control [list "set num_threads=1" "op" "let cm_v = v($amp_path.$sense_net)" "print cm_v"]
lappend control {*}[injection_lines $amp_path $control_net loop.txt]
set deck [join [list \
    "* CMFB loop" \
    [include_line $env(SIGNOFF_HEADER)] \
    [include_line $env(SIGNOFF_NETLIST)] \
    [include_line [file join $env(SIGNOFF_DIR) amp_split.spice]] \
    [fixture "{vdd}"] \
    ".control" {*}$control ".endc" ".end"] \n]
set values [run cmfb_loop $deck]

# FIGURES
figure cm_v [value $values cm_v] %.4f
report [judge [read_response [file join $env(SIGNOFF_DIR) loop.txt]]] {pm_deg loop_db loop_sign fu_mhz crossings} "the CMFB loop"
