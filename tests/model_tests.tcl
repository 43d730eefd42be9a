#!/usr/bin/env tclsh
# ==========================================================================
# model_tests.tcl        tests of the model bench's own figures
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]

source [file join $root benches model_figures.tcl]

proc conversions {log} {
    return [model_figures::read_conversions [file join $::cases $log] 1.8]
}

# True when the script raises an error
proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# --------------------------------------------------------------------------
# Residue error, known answer
# --------------------------------------------------------------------------

# Errors 0.3, 0.1, -0.5 and 0.1 mV against codes 0, -1, +1, 0, mean zero
set known [conversions model_known.log]
check model_residue_codes {[lmap c $known {lindex $c 2}] eq {0 -1 1 0}}
check model_residue_each {[near [lindex [model_figures::residue_errors $known] 0] 0.03 1e-9]
    && [near [lindex [model_figures::residue_errors $known] 1] 0.01 1e-9]
    && [near [lindex [model_figures::residue_errors $known] 2] -0.05 1e-9]}
check model_residue_known {[near [model_figures::residue_error_pct $known] 0.05 1e-9]}

# A worst of 0.8 mV less the 0.15 mV offset, last and then first
check model_residue_worst_last {[near [model_figures::residue_error_pct [conversions model_worst_last.log]] 0.065 1e-9]}
check model_residue_worst_first {[near [model_figures::residue_error_pct [conversions model_worst_first.log]] 0.065 1e-9]}

# --------------------------------------------------------------------------
# Agreement, known answer and both orders
# --------------------------------------------------------------------------

# The transistor log moves conv 1 by 0.4 mV, so after each offset is
# removed the differences are -0.1, 0.3, -0.1 and -0.1 mV.
set transistor [conversions model_known_transistor.log]
check model_agreement_known {[near [model_figures::agreement_pct $known $transistor] 0.03 1e-9]}
check model_agreement_swapped {[near [model_figures::agreement_pct $transistor $known] 0.03 1e-9]}
check model_agreement_reversed {[near [model_figures::agreement_pct [lreverse $known] [lreverse $transistor]] 0.03 1e-9]}
check model_agreement_self {[near [model_figures::agreement_pct $known $known] 0.0 1e-12]}

# Moves of 1.0 and -0.4 mV give differences of 0.85 and -0.55 mV after
# the offsets, worst first and then last
set last [conversions model_worst_last.log]
set shifted [lmap c $last {list [lindex $c 0] [expr {[lindex $c 1] + ([lindex $c 0] == 0.10 ? 0.001 : 0.0) + ([lindex $c 0] == -0.05 ? -0.0004 : 0.0)}] [lindex $c 2]}]
check model_agreement_unequal_last {[near [model_figures::agreement_pct $last $shifted] 0.085 1e-9]}
check model_agreement_unequal_first {[near [model_figures::agreement_pct [lreverse $last] [lreverse $shifted]] 0.085 1e-9]}

# --------------------------------------------------------------------------
# Missing and garbled inputs
# --------------------------------------------------------------------------

check model_missing_log {[fails {conversions model_no_such.log}]}
check model_garbled_log {[fails {conversions model_garbled.log}]}
check model_empty_log {[fails {conversions residue_empty.log}]}
check model_count_differs {[fails {model_figures::agreement_pct $known [conversions model_three.log]}]}
check model_inputs_differ {[fails {model_figures::agreement_pct $known [conversions model_other_inputs.log]}]}

# --------------------------------------------------------------------------
# SNDR
# --------------------------------------------------------------------------

# A tone 40 dB below the sine is the only noise
set tone [model_figures::read_samples [file join $cases model_sndr_tone.txt]]
lassign [model_figures::sndr $tone 31 512.0] sndr spectrum
check model_sndr_tone {[near $sndr 40.0 0.001]}
check model_sndr_spectrum {[llength $spectrum] == 512 && [near [lindex $spectrum 30 1] [expr {20 * log10(400.0 / 512.0)}] 0.001]
    && [near [lindex $spectrum 99 1] [expr {20 * log10(4.0 / 512.0)}] 0.001]}
check model_sndr_wrong_bin {[lindex [model_figures::sndr $tone 100 512.0] 0] < -39.9}

# Ideal 10-bit quantiser: 6.02 N + 1.76 dB less 0.01 dB of amplitude, to
# 0.5 dB because 1024 coherent points leave the error not quite white
set quantised [model_figures::read_samples [file join $cases model_sndr_quantised.txt]]
check model_sndr_quantised {[near [lindex [model_figures::sndr $quantised 101 512.0] 0] 61.95 0.5]}

check model_sndr_missing {[fails {model_figures::read_samples [file join $cases model_no_such.txt]}]}
check model_sndr_garbled {[fails {model_figures::read_samples [file join $cases model_sndr_garbled.txt]}]}
check model_sndr_length {[fails {model_figures::sndr [lrange $tone 0 999] 31 512.0}]}
check model_sndr_no_samples {[fails {model_figures::read_samples [file join $cases model_known.log]}]}

# --------------------------------------------------------------------------
# Stage model: equations, thresholds and its parameter file
# --------------------------------------------------------------------------

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_tests_[pid]]
file mkdir $work
set vvp [file join $work model.vvp]
set built [expr {![catch {exec iverilog -g2012 -o $vvp [file join $root model mdac_stage.sv] [file join $root model model_bench.sv]}]}]
check model_builds {$built}

# Runs the bench on the known inputs; returns {status conversions}
proc model_run {parameters} {
    set log [file join $::work run.log]
    set status [catch {exec vvp -n $::vvp +mdac_params=[file join $::cases $parameters] \
        +inputs=[file join $::cases model_inputs_known.txt] >& $log}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || [regexp {FATAL} $text]} { return [list 1 {}] }
    return [list 0 [model_figures::read_conversions $log 1.8]]
}

# (1 + 1.02) vin - 1.02 D vref, times 1 / (1 + 1 / (1000 x 0.5)). The high
# threshold sits at 175 mV, so 0.15 V gives D = 0.
lassign [model_run model_params_known.txt] status known_model
set expected {0.0958084 -0.2015968 0.3023952 -0.0958084}
check model_known_status {$status == 0 && [llength $known_model] == 4}
check model_known_codes {[lmap c $known_model {lindex $c 2}] eq {1 0 0 -1}}
set worst 0.0
foreach conversion $known_model value $expected {
    set worst [expr {max($worst, abs([lindex $conversion 1] - $value))}]
}
check model_known_residues {$worst < 2e-7}

foreach case {garbled missing unknown gain_order} {
    check model_params_$case {[lindex [model_run model_params_$case.txt] 0] == 1}
}
check model_params_no_file {[lindex [model_run model_params_no_such.txt] 0] == 1}
file delete -force $work

# --------------------------------------------------------------------------
# Result
# --------------------------------------------------------------------------

finish
