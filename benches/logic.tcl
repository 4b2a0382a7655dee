set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set out $::env(SIGNOFF_DIR)
file mkdir $out
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}

# Each bench is compiled with the RTL as it is in the tree, never a copy from build/.
set benches {
    kakvec_ctrl_tb       failures
    kakvec_ctrl_reset_tb unknown_outputs
}
set rtl [file join $root rtl kakvec_ctrl.sv]

foreach {top figure} $benches {
    set source [file join $root benches logic $top.sv]
    set image [file join $out $top.vvp]
    set log [file join $out $top.log]
    file delete $image

    if {[catch {exec iverilog -g2012 -I [file dirname $source] -o $image -s $top $source $rtl >& $out/$top.compile.log}]} {
        catch {puts [exec cat $out/$top.compile.log]}
        fail "$top does not compile"
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        catch {puts [exec tail -n 20 $log]}
        fail "$top did not run to its end"
    }

    set handle [open $log]
    set text [read $handle]
    close $handle
    set lines [regexp -all -inline -line "^$figure = \\S+\$" $text]
    if {[llength $lines] != 1 || ![regexp "^$figure = (\\d+)\$" [lindex $lines 0] -> value]} {
        puts $text
        fail "$top printed no single integer line for $figure"
    }
    foreach line [lrange [regexp -all -inline -line {^(?:FAIL|UNKNOWN) .*$} $text] 0 9] {
        puts "$top: $line"
    }
    puts "$figure = $value"
}
