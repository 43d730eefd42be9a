#!/usr/bin/env tclsh
# ==========================================================================
# run_tests.tcl        tests of the project's own measurement scripts
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc residue {log args} {
    set status [catch {exec tclsh [file join $::root benches residue.tcl] {*}$args [file join $::cases $log] 2>@1} output]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}

proc reversed {log} {
    set source [open [file join $::cases $log]]
    set lines [lreverse [lsearch -all -inline [split [read $source] "\n"] conv*]]
    close $source
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] reversed_[pid]_$log]
    set target [open $path w]
    puts $target [join $lines "\n"]
    close $target
    return $path
}

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

lassign [residue residue_known.log] status figures
check residue_known_status {$status == 0}
check residue_known_count {[dict get $figures conversions] == 5}
check residue_known_errors {[dict get $figures errors] == 0}
check residue_known_worst {[near [dict get $figures residue_error_pct] 0.024 1e-6]}
check residue_known_offset {[near [dict get $figures offset_mv] 0.56 1e-4]}
check residue_known_gain {[near [dict get $figures gain_error_pct] 0.0 1e-6]}
check residue_known_cm {[near [dict get $figures cm_error_mv] 4.0 1e-3] && [near [dict get $figures cm_first_mv] 2.0 1e-3]}

lassign [residue residue_gain.log] status figures
check residue_gain_slope {$status == 0 && [near [dict get $figures gain_error_pct] 0.1 1e-6]}

# The stage's own output at the end of phase 2 gives a gain of its own
lassign [residue residue_own.log] status figures
check residue_own_known {$status == 0 && [near [dict get $figures own_gain_error_pct] -0.05 1e-6] && [near [dict get $figures gain_error_pct] 0.1 1e-6]}
check residue_own_absent {![dict exists [lindex [residue residue_gain.log] 1] own_gain_error_pct]}
check residue_own_garbled_fails {[lindex [residue residue_own_garbled.log] 0] != 0}
check residue_own_count_fails {[lindex [residue residue_own_count.log] 0] != 0}

lassign [residue residue_wrong_code.log] status figures
check residue_wrong_code {$status == 0 && [dict get $figures wrong_codes] == 1 && [dict get $figures errors] == 1}

lassign [residue residue_off_limit.log] status figures
check residue_off_limit {$status == 0 && [dict get $figures errors] == 1 && [near [dict get $figures residue_error_pct] 0.375 1e-6]}

lassign [residue residue_step.log] status figures
check residue_step_known {$status == 0 && [near [dict get $figures code_step_pct] 0.02 1e-6] && [near [dict get $figures gain_error_pct] -0.1 1e-6]}
check residue_step_sign {[near [dict get $figures code_step_mv] 0.2 1e-5]}

lassign [residue residue_gain.log] status figures
check residue_step_needs_three_codes {$status == 0 && ![dict exists $figures code_step_pct]}

# Either code is accepted near a threshold when judged against the DAC's code
lassign [residue residue_dac.log -judge dac] status figures
check residue_dac_judge {$status == 0 && [dict get $figures wrong_codes] == 1 && [dict get $figures errors] == 1 && [near [dict get $figures residue_error_pct] 0.0 1e-6]}
lassign [residue residue_dac.log] status figures
check residue_ideal_judge {$status == 0 && [dict get $figures wrong_codes] == 3}

# --------------------------------------------------------------------------
# Both orders
# --------------------------------------------------------------------------

foreach log {residue_off_limit.log residue_gain.log} {
    lassign [residue $log] status forward
    set path [reversed $log]
    lassign [residue $path] status backward
    file delete $path
    check "residue_order_[file rootname $log]" {$status == 0 && [dict get $forward residue_error_pct] == [dict get $backward residue_error_pct] && [dict get $forward errors] == [dict get $backward errors]}
}

lassign [residue residue_step.log] status forward
set path [reversed residue_step.log]
lassign [residue $path] status backward
file delete $path
check residue_order_step {$status == 0 && [near [dict get $backward code_step_pct] [dict get $forward code_step_pct] 1e-9]}

# --------------------------------------------------------------------------
# Garbled and missing input must fail
# --------------------------------------------------------------------------

foreach log {residue_garbled.log residue_short_line.log residue_empty.log residue_absent.log} {
    lassign [residue $log] status figures
    check "rejects_[file rootname $log]" {$status != 0 && ![dict exists $figures errors]}
}

foreach judge {none ""} {
    lassign [residue residue_known.log -judge {*}$judge] status figures
    check "rejects_judge_[expr {$judge eq "" ? "missing" : $judge}]" {$status != 0 && ![dict exists $figures errors]}
}

finish
