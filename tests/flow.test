package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases flow]
source [file join $root flow reports.tcl]
namespace path ::kakvec::flow

proc text {name} {
    global cases
    set handle [open [file join $cases $name]]
    set content [read $handle]
    close $handle
    return $content
}

# LIBERTY
test liberty-slow {the slow corner's file} -body {
    liberty_name [text config_good.mk] slow
} -result sky130_fd_sc_hd__ss_100C_1v60.lib

test liberty-fast {the fast corner's file, not the slow one} -body {
    liberty_name [text config_good.mk] fast
} -result sky130_fd_sc_hd__ff_n40C_1v95.lib

test liberty-commented {the fast line commented out, the slow one still read} -body {
    list [liberty_name [text config_no_fast.mk] slow] [catch {liberty_name [text config_no_fast.mk] fast} message] $message
} -result {sky130_fd_sc_hd__ss_100C_1v60.lib 1 {no FAST_LIB_FILES}}

# ROUTING
test route-count {the final count after three iterations of other counts} -body {
    route_violations [text route_good.json]
} -result 7

test route-no-count {iteration counts only} -body {
    route_violations [text route_no_count.json]
} -returnCodes error -result {no DRC count}

test route-not-integer {a final count of 7.5} -body {
    route_violations [text route_not_integer.json]
} -returnCodes error -result {no DRC count}

# TIMING
test slack-setup {a positive setup slack} -body {
    slack [text sta_good.txt] setup
} -result 58.261

test slack-hold {a negative hold slack keeps its sign} -body {
    slack [text sta_good.txt] hold
} -result -0.042

test slack-missing {no hold line, the setup line still read} -body {
    list [slack [text sta_no_slack.txt] setup] [catch {slack [text sta_no_slack.txt] hold} message] $message
} -result {58.261 1 {no finite hold slack}}

test slack-inf {a setup slack of INF} -body {
    slack [text sta_inf.txt] setup
} -returnCodes error -result {no finite setup slack}

test slack-nan {a hold slack of NaN} -body {
    slack [text sta_nan.txt] hold
} -returnCodes error -result {no finite hold slack}

test slack-not-number {a letter O in the setup slack} -body {
    slack [text sta_not_number.txt] setup
} -returnCodes error -result {no finite setup slack}

test slack-error {an Error line before good slacks} -body {
    slack [text sta_error.txt] setup
} -returnCodes error -result {Error: sta_slow.tcl, 5 cannot open '6_final.spef'.}

test slack-warning {a Warning line before good slacks} -body {
    slack [text sta_warning.txt] hold
} -returnCodes error -result {Warning: 6_final.spef line 214, net _187_ not found.}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
