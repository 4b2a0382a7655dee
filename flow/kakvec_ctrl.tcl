set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir reports.tcl]
namespace path ::kakvec::flow

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make openroad yosys sta} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}

# The timing below reads the same Liberty files as the flow's two corners.
set handle [open [file join $flow_dir config.mk]]
set config [read $handle]
close $handle
set corner_libs {}
foreach corner {slow fast} {
    if {[catch {liberty_name $config $corner} name]} {
        fail "$name in config.mk"
    }
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $name]
    if {![file exists $liberty]} {
        fail "no Liberty file $liberty"
    }
    lappend corner_libs $corner $liberty
}

# STOCK FLOW
# Each run starts from an empty folder, because make would keep results of an older RTL.
set work [file join $::env(SIGNOFF_DIR) orfs]
file delete -force $work
file mkdir $work
set log [file join $::env(SIGNOFF_DIR) flow.log]
set start [clock seconds]
if {[catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work finish >& $log
}]} {
    catch {puts [exec tail -n 30 $log]}
    fail "OpenROAD flow failed, see $log"
}
puts "flow run: [expr {[clock seconds] - $start}] s"

set results [file join $work results sky130hd kakvec_ctrl base]
set logs [file join $work logs sky130hd kakvec_ctrl base]
foreach name {6_final.v 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "no $name in $results"
    }
}

# ROUTING
set route_json [file join $logs 5_2_route.json]
if {![file exists $route_json]} {
    fail "no detailed routing metrics in $route_json"
}
set handle [open $route_json]
set metrics [read $handle]
close $handle
if {[catch {route_violations $metrics} violations]} {
    fail "$violations in $route_json"
}
set figures [list route_violations $violations]

# TIMING
# OpenSTA reads the routed netlist and the flow's SPEF with one corner's Liberty at a time,
# so that no clock latency is shared between corners.
foreach {corner liberty} $corner_libs {
    set script [file join $::env(SIGNOFF_DIR) sta_$corner.tcl]
    set handle [open $script w]
    puts $handle [join [list \
        "read_liberty $liberty" \
        "read_verilog [file join $results 6_final.v]" \
        "link_design kakvec_ctrl" \
        "read_sdc [file join $flow_dir kakvec_ctrl.sdc]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_propagated_clock \[all_clocks\]" \
        "check_setup -verbose" \
        "report_checks -path_delay max -digits 3" \
        "report_checks -path_delay min -digits 3" \
        "puts \"setup_slack \[worst_slack -max\]\"" \
        "puts \"hold_slack \[worst_slack -min\]\""] \n]
    close $handle

    set report [file join $::env(SIGNOFF_DIR) sta_$corner.log]
    if {[catch {exec sta -no_init -exit $script >& $report}]} {
        fail "OpenSTA failed at the $corner corner, see $report"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    foreach check {setup hold} {
        if {[catch {slack $text $check} value]} {
            fail "OpenSTA at the $corner corner in $report: $value"
        }
        lappend figures ${check}_slack_${corner}_ns $value
    }
}

foreach {name value} $figures {
    puts "$name = $value"
}
