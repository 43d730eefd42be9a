#!/usr/bin/env tclsh
# ==========================================================================
# slow_loops_tests.tcl        tests of the slow loops' worse-margin picks
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] slow_loops_tests_[pid]]
file mkdir $work

# Each entry of values sets one margin variable; one left out stands for a
# loop that the bench failed to measure.
proc deck {values} {
    set lines [list "slow loop margins on given values" "r1 a 0 1k" "v1 a 0 1" ".control" "op"]
    foreach {name value} $values { lappend lines "set $name = $value" }
    lappend lines ".endc" ".include [file join $::root benches slow_loops_judge.sp]" ".end"
    return [join $lines "\n"]
}

proc judge {name values} {
    return [run_deck $name [deck $values] {slow_cm_phase_margin_deg|slow_boost_phase_margin_deg} {^error}]
}

# --------------------------------------------------------------------------
# Known answers, the worse loop in both orders
# --------------------------------------------------------------------------

lassign [judge sampling_worse {cm_pm_value 87 cm1_pm_value 86 boost_n_value 52 boost_p_value 63}] errors figures
check loops_runs {$errors == 0 && [dict size $figures] == 2}
check loops_cm_sampling_worse {[near [dict get $figures slow_cm_phase_margin_deg] 86 1e-9]}
check loops_boost_n_worse {[near [dict get $figures slow_boost_phase_margin_deg] 52 1e-9]}

lassign [judge amplify_worse {cm_pm_value 44.5 cm1_pm_value 86 boost_n_value 63 boost_p_value 46.25}] errors figures
check loops_cm_amplify_worse {$errors == 0 && [near [dict get $figures slow_cm_phase_margin_deg] 44.5 1e-9]}
check loops_boost_p_worse {[near [dict get $figures slow_boost_phase_margin_deg] 46.25 1e-9]}

# --------------------------------------------------------------------------
# A missing loop must fail
# --------------------------------------------------------------------------

lassign [judge missing_sampling {cm_pm_value 87 boost_n_value 52 boost_p_value 63}] errors figures
check loops_rejects_missing_cm {$errors > 0}
lassign [judge missing_booster {cm_pm_value 87 cm1_pm_value 86 boost_p_value 63}] errors figures
check loops_rejects_missing_booster {$errors > 0}

file delete -force $work
finish
