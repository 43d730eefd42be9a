#!/usr/bin/env tclsh
# ==========================================================================
# routed_tests.tcl        tests of the routed bench's timing measures
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] routed_tests_[pid]]
file mkdir $work

# --------------------------------------------------------------------------
# Synthetic switch-gate waveforms
# --------------------------------------------------------------------------

# A PWL source from a start level and edges {start-of-edge level}, each
# edge 100 ps long, so its 50% point is 50 ps and its 10% point 10 or 90 ps
# into the edge.
proc pwl {name level edges} {
    set points [list 0 $level]
    foreach {time next} $edges {
        lappend points [format %.4fn $time] $level [format %.4fn [expr {$time + 0.1}]] $next
        set level $next
    }
    return "v$name $name 0 pwl([join $points { }])"
}

# Each period is {ph1e_to_ph1 gap_rise gap_fall late_lo margin}, in ns.
# The measures should give the ph1e-to-ph1 interval, both gaps, the close
# of the later latch gate, the select margin after it, and a window of
# 2.8 ns plus late_lo.
proc deck {periods {drop_ph2_rise -1}} {
    set edges {ph1e {} ph1 {} ph2 {} load_hi {} load_lo {} selects {}}
    set k 0
    foreach period $periods {
        lassign $period ph1e_to_ph1 gap_rise gap_fall late margin
        set start [expr {100.0 + 50.0 * $k}]
        dict lappend edges ph1e [expr {$start + 22.2}] 0 [expr {$start + 49.08 + $gap_fall}] 1.8
        dict lappend edges ph1 [expr {$start + 22.2 + $ph1e_to_ph1}] 0 [expr {$start + 51.0}] 1.8
        if {$k != $drop_ph2_rise} {
            dict lappend edges ph2 [expr {$start + 22.28 + $ph1e_to_ph1 + $gap_rise}] 1.8 [expr {$start + 49.0}] 0
        }
        dict lappend edges load_hi [expr {$start + 23.0}] 1.8 [expr {$start + 25.0}] 0
        dict lappend edges load_lo [expr {$start + 23.0}] 1.8 [expr {$start + 25.0 + $late}] 0
        dict lappend edges selects [expr {$start + 25.04 + max(0.0, $late) + $margin}] 1.8 [expr {$start + 49.2}] 0
        incr k
    }
    set lines [list "routed timing measures on synthetic waveforms"]
    foreach {name start} {ph1e 1.8 ph1 1.8 ph2 0 load_hi 0 load_lo 0 selects 0} {
        lappend lines [pwl $name $start [dict get $edges $name]]
    }
    lappend lines "vvdd vdd 0 1.8" ".tran 10p [expr {100 + 50 * $k + 10}]n"
    lappend lines ".control" "run" "let vdd_level = v(vdd)\[0\]" "let first_period = 100n" "let nconv = $k"
    foreach {vector node} {sig_ph1e ph1e sig_ph1 ph1 sig_ph2 ph2 sig_load_hi load_hi sig_load_lo load_lo sig_selects selects} {
        lappend lines "let $vector = v($node)"
    }
    lappend lines ".endc" ".include [file join $::root benches routed_timing.sp]" ".end"
    return [join $lines "\n"]
}

proc measure {name text} {
    return [run_deck $name $text {\w+_ns} {^\s*ERROR}]
}

# --------------------------------------------------------------------------
# Known answer, and the worst picked in both orders
# --------------------------------------------------------------------------

set first  {0.5 1.0 1.2 0.0 0.6}
set second {0.4 0.9 0.7 0.1 0.8}

foreach {case periods} [list forward [list $first $second] backward [list $second $first]] {
    lassign [measure $case [deck $periods]] errors figures
    check "routed_${case}_runs" {$errors == 0 && [dict size $figures] == 4}
    check "routed_${case}_lead" {[dict exists $figures ph1e_lead_ns] && [near [dict get $figures ph1e_lead_ns] 0.4 0.002]}
    check "routed_${case}_gap" {[dict exists $figures phase_gap_ns] && [near [dict get $figures phase_gap_ns] 0.7 0.002]}
    check "routed_${case}_margin" {[dict exists $figures deadline_margin_ns] && [near [dict get $figures deadline_margin_ns] 0.6 0.002]}
    check "routed_${case}_window" {[dict exists $figures decision_window_ns] && [near [dict get $figures decision_window_ns] 2.8 0.002]}
}

# The later of the two latch gates sets the deadline
lassign [measure late_lo [deck [list {0.5 1.0 1.2 0.3 0.6}]]] errors figures
check routed_later_gate {$errors == 0 && [near [dict get $figures decision_window_ns] 3.1 0.002] && [near [dict get $figures deadline_margin_ns] 0.6 0.002]}
lassign [measure late_hi [deck [list {0.5 1.0 1.2 -0.3 0.6}]]] errors figures
check routed_later_gate_hi {$errors == 0 && [near [dict get $figures decision_window_ns] 2.8 0.002]}

# --------------------------------------------------------------------------
# A missing edge must fail
# --------------------------------------------------------------------------

lassign [measure missing_ph2 [deck [list $first $second] 1]] errors figures
check routed_rejects_missing_edge {$errors > 0}

file delete -force $work
finish
