# ==========================================================================
# flow_figures.tcl   slack and violations from the flow's reports
# ==========================================================================

package require json

namespace eval flow_figures {
    variable corners {slow fast}
}

proc flow_figures::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow_figures::number {value where} {
    if {![string is double -strict $value]} {
        error "$where: '$value' is not a number"
    }
    if {abs($value) >= 1e20} {
        error "$where: no path was timed"
    }
    return $value
}

# --------------------------------------------------------------------------
# Slack of each corner
# --------------------------------------------------------------------------

# Every line holds a corner, a check and a slack in ns. Each corner must
# give both checks exactly once.
proc flow_figures::corner_slack {path} {
    variable corners
    set slack [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\S+)\s+(setup|hold)\s+(\S+)\s*$} $line -> corner check value]} {
            error "$path:$number: unparsed line '$line'"
        }
        if {$corner ni $corners} {
            error "$path:$number: unknown corner '$corner'"
        }
        if {[dict exists $slack $corner $check]} {
            error "$path:$number: $corner $check given twice"
        }
        dict set slack $corner $check [number $value "$path:$number"]
    }

    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $slack $corner $check]} {
                error "$path: no $check slack for corner $corner"
            }
            set value [dict get $slack $corner $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# --------------------------------------------------------------------------
# Violations
# --------------------------------------------------------------------------

# Routing DRC errors left after the last detailed-routing pass
proc flow_figures::route_drc {path} {
    if {[catch {json::json2dict [read_text $path]} metrics]} {
        error "$path: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "$path: $key is '$value'"
    }
    return $value
}

# Nets that break the antenna rule in the last check of the routing log
proc flow_figures::antenna_nets {path} {
    set found [regexp -all -inline {\[INFO ANT-0002\] Found (\S+) net violations\.} [read_text $path]]
    if {$found eq ""} {
        error "$path: no antenna check"
    }
    set value [lindex $found end]
    if {![string is integer -strict $value] || $value < 0} {
        error "$path: antenna count '$value'"
    }
    return $value
}

# Slew, capacitance and fanout limits broken in the final report
proc flow_figures::limit_violations {path} {
    set text [read_text $path]
    set total 0
    foreach limit {slew fanout cap} {
        set found [regexp -all -inline -line "^max $limit violation count (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$path: no single max $limit violation count"
        }
        set value [lindex $found 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "$path: max $limit violation count '$value'"
        }
        incr total $value
    }
    return $total
}

# --------------------------------------------------------------------------
# Whole run
# --------------------------------------------------------------------------

proc flow_figures::run_figures {work} {
    set base     sky130hd/mdac_logic/base
    set reports  [file join $work reports $base]
    set logs     [file join $work logs $base]

    set slack [corner_slack [file join $reports 6_corner_slack.rpt]]
    set violations [expr {
        [route_drc [file join $logs 5_2_route.json]]
        + [antenna_nets [file join $logs 5_2_route.log]]
        + [limit_violations [file join $reports 6_finish.rpt]]
    }]
    return [dict create \
        setup_slack_ns [dict get $slack setup] \
        hold_slack_ns  [dict get $slack hold] \
        violations     $violations]
}
