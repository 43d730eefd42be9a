#!/usr/bin/env tclsh
# ==========================================================================
# bias_slow_tests.tcl        tests of the slow bias figures' judgement
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bias_slow_tests_[pid]]
file mkdir $work

# --------------------------------------------------------------------------
# Decks with given settling times and currents
# --------------------------------------------------------------------------

# Step settled at 20 us, ramp at 12 us, every current at its design value
# and the sink 30 times the pull-up; changes overrides some of them, and a
# name given as "-" is left out, as a bench that failed to measure it.
proc deck {changes} {
    set values {
        t_ib_step 20e-6 t_vc_step 10e-6 t_ib_ramp 12e-6 t_vc_ramp 8e-6
        ipu_step_end -1e-9 ipu_ramp_end -1e-9 sink_na 30
        ib_step_end 65e-9 ib_ramp_end 65e-9 ir_step_end -65e-9 ir_ramp_end -65e-9
    }
    foreach {name value} $changes {
        if {$value eq "-"} { dict unset values $name } else { dict set values $name $value }
    }
    set lines [list "slow bias judgement on given values" "r1 a 0 1k" "v1 a 0 1" ".control" "op"]
    dict for {name value} $values { lappend lines "let $name = $value" }
    lappend lines ".endc" ".include [file join $::root benches bias_slow_judge.sp]" ".end"
    return [join $lines "\n"]
}

proc judge {name changes} {
    return [run_deck $name [deck $changes] {startup_us|sink_ratio|bias_current_pct|bias_ratio} {^error}]
}

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

lassign [judge nominal {}] errors figures
check bias_slow_runs {$errors == 0 && [dict size $figures] == 4}
check bias_slow_startup_known {[near [dict get $figures startup_us] 19.9 1e-6]}
check bias_slow_sink_known {[near [dict get $figures sink_ratio] 30 1e-6]}
check bias_slow_current_known {[near [dict get $figures bias_current_pct] 0 1e-6]}
check bias_slow_ratio_known {[near [dict get $figures bias_ratio] 1 1e-9]}

# Settled before the supply was up counts as zero
lassign [judge settled {t_ib_step 50e-9 t_vc_step 60e-9 t_ib_ramp 1e-6 t_vc_ramp 2e-6}] errors figures
check bias_slow_settled_zero {$errors == 0 && [near [dict get $figures startup_us] 0 1e-9]}

# --------------------------------------------------------------------------
# Unequal values in both orders
# --------------------------------------------------------------------------

# slower of step and ramp
lassign [judge ramp_slower {t_vc_ramp 40e-6}] errors figures
check bias_slow_ramp_slower {[near [dict get $figures startup_us] 35 1e-6]}
lassign [judge step_slower {t_vc_step 40e-6}] errors figures
check bias_slow_step_slower {[near [dict get $figures startup_us] 39.9 1e-6]}

# weaker sink ratio
lassign [judge pullup_step {ipu_step_end -2e-9}] errors figures
check bias_slow_sink_step {[near [dict get $figures sink_ratio] 15 1e-6]}
lassign [judge pullup_ramp {ipu_ramp_end -3e-9}] errors figures
check bias_slow_sink_ramp {[near [dict get $figures sink_ratio] 10 1e-6]}

# farther reference current, with its sign
lassign [judge current_step {ib_step_end 52e-9 ib_ramp_end 71.5e-9 ir_step_end -52e-9 ir_ramp_end -71.5e-9}] errors figures
check bias_slow_current_step {[near [dict get $figures bias_current_pct] -20 1e-6]}
lassign [judge current_ramp {ib_step_end 71.5e-9 ib_ramp_end 45.5e-9 ir_step_end -71.5e-9 ir_ramp_end -45.5e-9}] errors figures
check bias_slow_current_ramp {[near [dict get $figures bias_current_pct] -30 1e-6]}

# branch ratio farther from one, above or below
lassign [judge ratio_low {ir_step_end -72.2222e-9 ir_ramp_end -61.9048e-9}] errors figures
check bias_slow_ratio_below {[near [dict get $figures bias_ratio] 0.9 1e-4]}
lassign [judge ratio_high {ir_step_end -54.1667e-9 ir_ramp_end -68.4211e-9}] errors figures
check bias_slow_ratio_above {[near [dict get $figures bias_ratio] 1.2 1e-4]}

# --------------------------------------------------------------------------
# A missing time or current must fail
# --------------------------------------------------------------------------

lassign [judge missing_time {t_vc_ramp -}] errors figures
check bias_slow_rejects_missing_time {$errors > 0 && ![dict exists $figures startup_us]}
lassign [judge missing_branch {ir_ramp_end -}] errors figures
check bias_slow_rejects_missing_branch {$errors > 0}

file delete -force $work
finish
