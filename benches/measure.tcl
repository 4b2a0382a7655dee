namespace eval ::kakvec::measure {
    namespace export *

    # READING
    # Tcl's own test takes nan, inf and 0x10, which no simulator prints for a value
    proc is_number {field} {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
            return 0
        }
        return [expr {abs([scan $field %g]) < 1e300}]
    }

    # A table from ngspice's wrdata with wr_singlescale and wr_vecnames: a header of
    # names, then rows of numbers. Returns a dict of name to column list.
    proc read_table {path} {
        if {![file readable $path]} {
            error "missing $path"
        }
        set channel [open $path r]
        set lines [split [string trim [read $channel]] "\n"]
        close $channel
        set names [regexp -all -inline {\S+} [lindex $lines 0]]
        if {[llength $names] < 2} {
            error "no header of names in $path"
        }
        set columns [dict create]
        foreach name $names {
            dict set columns $name {}
        }
        set count [llength $names]
        set row 0
        foreach line [lrange $lines 1 end] {
            incr row
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $count} {
                error "row $row of $path has [llength $fields] fields, $count expected"
            }
            foreach name $names field $fields {
                if {![is_number $field]} {
                    error "row $row of $path holds \"$field\", not a number"
                }
                dict lappend columns $name $field
            }
        }
        if {$row < 2} {
            error "$path holds no waveform"
        }
        set previous -Inf
        foreach time [dict get $columns [lindex $names 0]] {
            if {$time < $previous} {
                error "time runs backwards in $path at $time"
            }
            set previous $time
        }
        return $columns
    }

    # Scalars from ngspice's print, one "name = value" a line, where ngspice may put
    # the plot's name in front (tran1.name). Every name asked for must be present.
    proc read_params {path names} {
        if {![file readable $path]} {
            error "missing $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set values [dict create]
        foreach line [split $text "\n"] {
            if {[regexp {^\s*(?:\S+\.)?(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set values $name $value
            }
        }
        set result [dict create]
        foreach name $names {
            if {![dict exists $values $name]} {
                error "$path has no value for $name"
            }
            set value [dict get $values $name]
            if {![is_number $value]} {
                error "$path gives $name as \"$value\", not a number"
            }
            dict set result $name $value
        }
        return $result
    }

    # Lines of an ngspice log that void a mixed-signal run
    proc log_problems {path} {
        if {![file readable $path]} {
            error "missing $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set found {}
        foreach line [split $text "\n"] {
            if {[regexp -nocase {behind vtime|time reversal} $line]} {
                lappend found [string trim $line]
            }
        }
        return $found
    }

    # EDGES AND PERIODS
    # Times at which a sampled signal rises through level, interpolated
    proc rising_edges {times values level} {
        set edges {}
        set t0 [lindex $times 0]
        set v0 [lindex $values 0]
        foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
            if {$v0 < $level && $v1 >= $level} {
                lappend edges [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
            set t0 $t1
            set v0 $v1
        }
        return $edges
    }

    # Counts the clk cycles of every ck period that overlaps the window from..to and
    # returns the number of periods. The window must lie between two ck edges of the
    # run, and every period must be exactly clocks cycles of tclk, with its edges on
    # the clk grid. Edges come a little after their clk edge, so a window that starts
    # or ends on a clk edge takes the ck edge that follows it.
    proc check_periods {edges tclk clocks from to} {
        if {$to <= $from} {
            error "the window from [format %.6g $from] to [format %.6g $to] s holds no whole ck period"
        }
        set slack [expr {0.5 * $tclk}]
        set first -1
        set last -1
        set index 0
        foreach edge $edges {
            if {$edge <= $from + $slack} {
                set first $index
            }
            if {$last < 0 && $edge >= $to - $slack} {
                set last $index
            }
            incr index
        }
        if {$first < 0} {
            error "no ck rising edge before the window start at [format %.6g $from] s"
        }
        if {$last < 0} {
            error "no ck rising edge after the window end at [format %.6g $to] s"
        }
        if {$last <= $first} {
            error "the window from [format %.6g $from] to [format %.6g $to] s holds no whole ck period"
        }
        for {set index $first} {$index < $last} {incr index} {
            set start [lindex $edges $index]
            set span [expr {[lindex $edges [expr {$index + 1}]] - $start}]
            set cycles [expr {round($span / $tclk)}]
            if {$cycles != $clocks || abs($span - $cycles * $tclk) > 0.1 * $tclk} {
                error "the ck period from [format %.9g $start] s lasts [format %.6g [expr {$span / $tclk}]] clk cycles, $clocks expected"
            }
        }
        return [expr {$last - $first}]
    }

    # The clk edge on which a registered output rose
    proc clk_edge_before {time tclk} {
        return [expr {$tclk * floor($time / $tclk)}]
    }

    # The first edge within half a clk cycle of time, or an error
    proc edge_near {edges time tclk} {
        foreach edge $edges {
            if {abs($edge - $time) < 0.5 * $tclk} {
                return $edge
            }
        }
        error "no edge near [format %.6g $time] s"
    }

    # INTEGRALS OF A PIECEWISE-LINEAR SIGNAL
    # Segments of the signal clipped to from..to, as {a va b vb}
    proc segments {times values from to} {
        if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
            error "the window from [format %.6g $from] to [format %.6g $to] s is not inside the run"
        }
        set result {}
        set t0 [lindex $times 0]
        set v0 [lindex $values 0]
        foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
            if {$t1 > $from && $t0 < $to && $t1 > $t0} {
                set a [expr {max($t0, $from)}]
                set b [expr {min($t1, $to)}]
                set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
                lappend result $a [expr {$v0 + $slope * ($a - $t0)}] $b [expr {$v0 + $slope * ($b - $t0)}]
            }
            if {$t0 >= $to} {
                break
            }
            set t0 $t1
            set v0 $v1
        }
        return $result
    }

    proc average {times values from to} {
        set sum 0.0
        foreach {a va b vb} [segments $times $values $from $to] {
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        return [expr {$sum / ($to - $from)}]
    }

    # I = (2/T) integral(v sin(w (t - t0))) and Q = (2/T) integral(v cos(w (t - t0)))
    # over t0..t0+T, exact for a signal linear between its samples. Each segment is
    # taken about its midpoint c with half-angle x = w h / 2: the constant part gives
    # h sinc(x) and the slope part (h^2/2)(sin x - x cos x)/x^2.
    proc correlate {times values frequency t0 span} {
        set omega [expr {2.0 * acos(-1) * $frequency}]
        set in_phase 0.0
        set quadrature 0.0
        foreach {a va b vb} [segments $times $values $t0 [expr {$t0 + $span}]] {
            set h [expr {$b - $a}]
            set x [expr {0.5 * $omega * $h}]
            if {$x < 1e-3} {
                set even [expr {$h * (1.0 - $x * $x / 6.0)}]
                set odd [expr {0.5 * $h * $h * ($x / 3.0 - $x * $x * $x / 30.0)}]
            } else {
                set even [expr {$h * sin($x) / $x}]
                set odd [expr {0.5 * $h * $h * (sin($x) - $x * cos($x)) / ($x * $x)}]
            }
            set angle [expr {$omega * (0.5 * ($a + $b) - $t0)}]
            set middle [expr {0.5 * ($va + $vb)}]
            set slope [expr {($vb - $va) / $h}]
            set in_phase [expr {$in_phase + $middle * sin($angle) * $even + $slope * cos($angle) * $odd}]
            set quadrature [expr {$quadrature + $middle * cos($angle) * $even - $slope * sin($angle) * $odd}]
        }
        return [list [expr {2.0 * $in_phase / $span}] [expr {2.0 * $quadrature / $span}]]
    }

    # Averages over span for every sample time from which a whole span remains
    # before until. Returns a flat list of start time and average.
    proc running_averages {times values span until} {
        if {$until > [lindex $times end]} {
            error "the run ends before [format %.6g $until] s"
        }
        set count [llength $times]
        set area [list 0.0]
        for {set i 1} {$i < $count} {incr i} {
            set h [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
            lappend area [expr {[lindex $area end] + 0.5 * $h * ([lindex $values $i] + [lindex $values [expr {$i - 1}]])}]
        }
        set result {}
        set j 0
        for {set i 0} {$i < $count} {incr i} {
            set start [lindex $times $i]
            set end [expr {$start + $span}]
            if {$end > $until} {
                break
            }
            while {$j + 1 < $count && [lindex $times [expr {$j + 1}]] <= $end} {
                incr j
            }
            set total [lindex $area $j]
            if {$end > [lindex $times $j]} {
                set t0 [lindex $times $j]
                set v0 [lindex $values $j]
                set t1 [lindex $times [expr {$j + 1}]]
                set v1 [lindex $values [expr {$j + 1}]]
                set ve [expr {$v0 + ($v1 - $v0) * ($end - $t0) / ($t1 - $t0)}]
                set total [expr {$total + 0.5 * ($v0 + $ve) * ($end - $t0)}]
            }
            lappend result $start [expr {($total - [lindex $area $i]) / $span}]
        }
        if {[llength $result] == 0} {
            error "the run is shorter than one averaging span"
        }
        return $result
    }

    # ANGLES
    proc wrap_degrees {angle} {
        set angle [expr {fmod($angle, 360.0)}]
        if {$angle > 180.0} {
            set angle [expr {$angle - 360.0}]
        } elseif {$angle <= -180.0} {
            set angle [expr {$angle + 360.0}]
        }
        return $angle
    }

    # I and Q in volts, judged against the ideal magnitude and the input's phase
    proc demodulated {run i q ideal expected} {
        set magnitude [expr {hypot($i, $q)}]
        set phase [degrees $q $i]
        return [dict create \
            i_mv [expr {1e3 * $i}] \
            q_mv [expr {1e3 * $q}] \
            mag_mv [expr {1e3 * $magnitude}] \
            phase_deg $phase \
            expected_deg $expected \
            mag_err_db [expr {20.0 * log10($magnitude / $ideal)}] \
            phase_err_deg [wrap_degrees [expr {$phase - $expected}]] \
            points [dict get $run points]]
    }

    proc degrees {y x} {
        return [expr {atan2($y, $x) * 180.0 / acos(-1)}]
    }

    # WHOLE-MACRO RUNS
    # Reads what a whole-macro deck wrote in folder, checks its log, and finds the
    # edges of ck and sync. The first sync must rise on the clk edge at tref, which
    # is t = 0 of the test phase. names are the deck's own parameters beside those
    # that every such deck writes.
    proc load_run {folder names} {
        set run [read_params [file join $folder macro_params.txt] \
            [concat {bench_tclk bench_vdd bench_vccd bench_div bench_trst} $names]]
        set problems [log_problems [file join $folder run.log]]
        if {[llength $problems] > 0} {
            error "the log reports \"[lindex $problems 0]\""
        }
        set wave [read_table [file join $folder macro_wave.txt]]
        foreach name {time v(outp) v(outn) v(ck) v(sync)} {
            if {![dict exists $wave $name]} {
                error "macro_wave.txt has no column $name"
            }
        }
        dict with run {}

        set times [dict get $wave time]
        set vd {}
        set vc {}
        foreach plus [dict get $wave v(outp)] minus [dict get $wave v(outn)] {
            lappend vd [expr {$plus - $minus}]
            lappend vc [expr {0.5 * ($plus + $minus)}]
        }
        set level [expr {0.5 * $bench_vccd}]
        set clocks [expr {4 * max(2, int($bench_div))}]
        set tref [expr {$bench_trst + $bench_tclk}]
        set sync_edges [rising_edges $times [dict get $wave v(sync)] $level]
        if {[llength $sync_edges] == 0} {
            error "sync never rises"
        }
        set first [clk_edge_before [lindex $sync_edges 0] $bench_tclk]
        if {abs($first - $tref) > 0.01 * $bench_tclk} {
            error "the first sync rises on the clk edge at [format %.6g $first] s, not at [format %.6g $tref] s"
        }
        dict set run times $times
        dict set run vd $vd
        dict set run vc $vc
        dict set run points [llength $times]
        dict set run clocks $clocks
        dict set run period [expr {$clocks * $bench_tclk}]
        dict set run tref $tref
        dict set run ck_edges [rising_edges $times [dict get $wave v(ck)] $level]
        dict set run sync_edges $sync_edges
        return $run
    }

    # The clk edge of the sync that starts a window nominally at time
    proc window_start {run time} {
        set tclk [dict get $run bench_tclk]
        return [clk_edge_before [edge_near [dict get $run sync_edges] $time $tclk] $tclk]
    }

    # Checks the ck periods that cover a window, which must number expected
    proc window_periods {run from to expected} {
        set count [check_periods [dict get $run ck_edges] [dict get $run bench_tclk] \
            [dict get $run clocks] $from $to]
        if {$count != $expected} {
            error "$count ck periods cover the window from [format %.6g $from] to [format %.6g $to] s, $expected expected"
        }
        return $count
    }

    # Phase of the input at time, from its test phase at tref
    proc input_phase {run time} {
        dict with run {}
        return [wrap_degrees [expr {$bench_phase + 360.0 * $bench_fsig * ($time - $tref)}]]
    }

    # Runs body, a script that returns a dict of figures, and prints them, or prints
    # the error with the bench's kind in front and exits non-zero
    proc report {kind body} {
        if {[catch {uplevel 1 $body} figures]} {
            puts "$kind: $figures"
            exit 1
        }
        dict for {name value} $figures {
            puts "$name = [format %.10g $value]"
        }
    }

    proc run_folder {kind} {
        global env
        if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
            puts "$kind: SIGNOFF_DIR is not set to a folder"
            exit 1
        }
        return $env(SIGNOFF_DIR)
    }
}
