package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases loops]
source [file join $root benches loops.tcl]
namespace path ::kakvec::loop

# A failing bench step exits the bench. Here it raises an error, so that a case can expect it.
proc ::kakvec::loop::fail {message} {
    return -code error $message
}

set work [file join [::tcltest::temporaryDirectory] loops_test_[pid]]
file mkdir $work
set env(SIGNOFF_DIR) $work
set ::kakvec::loop::sweep "dec 20 1 1g"

# PAIR OF LOOPS
# Each loop is gm into the sense node (100 kOhm, 1 pF) and Ga back into the driver node
# (1 MOhm output against the 1 MOhm load, 10 pF). rc (20 kOhm) between the sense nodes is
# seen as rc/2 in antiphase and not at all in phase, so the two modes differ by a known
# sense resistance: 9.09 kOhm and 100 kOhm.
set gm 1e-3
set ga 1e-3
set rdrive 0.5e6
set cdrive 10e-12
set rsense 100e3
set csense 1e-12
set rc 20e3

proc load_side {one} {
    expr {[string match rl* [dict get $one name]] || [string match gp* [dict get $one name]]}
}

proc expected {frequency mode} {
    global gm ga rdrive cdrive rsense csense rc
    set omega [expr {2 * acos(-1) * $frequency}]
    set r [expr {$mode eq "differential" ? 1.0 / (1.0 / $rsense + 2.0 / $rc) : $rsense}]
    # T = gm ga rdrive r / ((1 + j w rdrive cdrive)(1 + j w r csense))
    set a [expr {$omega * $rdrive * $cdrive}]
    set b [expr {$omega * $r * $csense}]
    set scale [expr {$gm * $ga * $rdrive * $r}]
    set re [expr {1.0 - $a * $b}]
    set im [expr {$a + $b}]
    set denominator [expr {$re * $re + $im * $im}]
    return [list [expr {$scale * $re / $denominator}] [expr {-$scale * $im / $denominator}]]
}

# One side broken with the other loop closed: the closed right loop loads xr with
# gm ga Zdrive, and the left sense node sees its own RC beside rc into that.
proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc expected_one_sided {frequency} {
    global gm ga rdrive cdrive rsense csense rc
    set omega [expr {2 * acos(-1) * $frequency}]
    set zdrive [complex_divide [list $rdrive 0] [list 1.0 [expr {$omega * $rdrive * $cdrive}]]]
    lassign $zdrive zr zi
    set ysense [list [expr {1.0 / $rsense}] [expr {$omega * $csense}]]
    lassign $ysense yr yi
    set yright [list [expr {$yr + $gm * $ga * $zr}] [expr {$yi + $gm * $ga * $zi}]]
    lassign [complex_divide {1 0} $yright] wr wi
    lassign [complex_divide {1 0} [list [expr {$rc + $wr}] $wi]] cr ci
    lassign [complex_divide {1 0} [list [expr {$yr + $cr}] [expr {$yi + $ci}]]] xr xi
    return [list [expr {$gm * $ga * ($zr * $xr - $zi * $xi)}] [expr {$gm * $ga * ($zr * $xi + $zi * $xr)}]]
}

proc expected_margin {mode} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [expected $middle $mode] re im
        if {hypot($re, $im) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [expected $low $mode] re im
    return [expr {180.0 + atan2($im, $re) * 180.0 / acos(-1)}]
}

proc run_mode {signs file {nets {gl gr}}} {
    global cases work
    set cards [cards [read_text [file join $cases pair.spice]]]
    foreach net $nets {
        set cards [split_net $cards pair $net ::load_side]
    }
    write_text [file join $work pair_split.spice] [join $cards \n]\n
    set deck [join [list "* mode test" \
        [include_line [file join $work pair_split.spice]] \
        "xamp pair" \
        ".control" "set num_threads=1" "op" \
        {*}[mode_injection_lines xamp $nets $signs $file] \
        ".endc" ".end"] \n]
    run mode_test $deck
    return [read_response [file join $work $file]]
}

proc worst_error {rows mode} {
    set worst 0.0
    foreach row $rows {
        lassign $row frequency re im
        if {$mode eq "one-sided"} {
            lassign [expected_one_sided $frequency] goal_re goal_im
        } else {
            lassign [expected $frequency $mode] goal_re goal_im
        }
        set error [expr {hypot($re - $goal_re, $im - $goal_im) / hypot($goal_re, $goal_im)}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# MODE PROJECTION
test antiphase-response {antiphase drive gives the loop with rc/2 on the sense node} -body {
    set error [worst_error [run_mode {1 -1} differential.txt] differential]
    expr {$error < 1e-3 ? "ok" : "off by $error"}
} -result ok

test in-phase-response {in-phase drive gives the loop with no current in rc} -body {
    set error [worst_error [run_mode {1 1} common.txt] common]
    expr {$error < 1e-3 ? "ok" : "off by $error"}
} -result ok

test margins {both margins match the two-pole loops, and the modes are not swapped} -body {
    set result {}
    foreach {signs file mode} {{1 -1} differential.txt differential {1 1} common.txt common} {
        set verdict [judge [run_mode $signs $file]]
        set goal [expected_margin $mode]
        set margin [dict get $verdict margin]
        lappend result [expr {abs($margin - $goal) < 0.2 ? "ok" : "$mode $margin, not $goal"}]
    }
    set result
} -result {ok ok}

test margin-values {the two modes of the pair are far apart} -body {
    list [format %.0f [expected_margin differential]] [format %.0f [expected_margin common]]
} -result {20 2}

test one-sided {the plain loop, one gate broken with the other loop closed} -body {
    set error [worst_error [run_mode {1} one_sided.txt gl] one-sided]
    expr {$error < 1e-3 ? "ok" : "off by $error"}
} -result ok

test one-sided-lines {the plain injection is the one-net mode} -body {
    expr {[injection_lines xamp gl loop.txt] eq [mode_injection_lines xamp gl 1 loop.txt]}
} -result 1

# BAD INPUT
test no-net {a mode needs a net} -body {
    mode_injection_lines xamp {} {} common.txt
} -returnCodes error -match glob -result {*one or more nets*}

test sign-count {a sign for each net} -body {
    mode_injection_lines xamp {gl gr} {1} common.txt
} -returnCodes error -match glob -result {*one sign for each*}

test sign-value {signs are 1 or -1} -body {
    mode_injection_lines xamp {gl gr} {1 0} common.txt
} -returnCodes error -match glob -result {*is not 1 or -1*}

test unsplit-net {a net with no split sources fails in ngspice} -body {
    set cards [cards [read_text [file join $cases pair.spice]]]
    write_text [file join $work pair_plain.spice] [join $cards \n]\n
    set deck [join [list "* unsplit" \
        [include_line [file join $work pair_plain.spice]] \
        "xamp pair" \
        ".control" "set num_threads=1" "op" \
        {*}[mode_injection_lines xamp {gl gr} {1 1} plain.txt] \
        ".endc" ".end"] \n]
    run unsplit $deck
} -returnCodes error -match glob -result {ngspice *unsplit*}

set failed $::tcltest::numTests(Failed)
file delete -force $work
cleanupTests
exit [expr {$failed > 0}]
