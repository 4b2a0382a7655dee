source [file join [file dirname [file normalize [info script]]] .. benches measure.tcl]

namespace eval ::kakvec::flow {
    namespace export *

    # LIBERTY
    # The name of one corner's Liberty file from the CELL_LIBS line of config.mk text
    proc liberty_name {config corner} {
        set key [string toupper $corner]_LIB_FILES
        set pattern [format {^export %s = \$\(CELL_LIBS\)/(\S+)$} $key]
        if {![regexp -line $pattern $config -> name]} {
            error "no $key"
        }
        return $name
    }

    # ROUTING
    # The iterations have keys of their own (drc_errors__iter:N), which must not be taken
    # for the final count.
    proc route_violations {metrics} {
        if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)\s*[,\}]} $metrics -> count]} {
            error "no DRC count"
        }
        return $count
    }

    # TIMING
    # An Error or Warning line voids the log. INF and NaN are no number, and a slack past
    # 1e6 ns is one that nothing constrains.
    proc slack {log check} {
        if {[regexp -line {^(Error|Warning):.*$} $log line]} {
            error $line
        }
        if {![regexp -line "^${check}_slack (\\S+)\$" $log -> value]
            || ![::kakvec::measure::is_number $value]
            || abs($value) > 1e6} {
            error "no finite $check slack"
        }
        return [format %.3f $value]
    }
}
