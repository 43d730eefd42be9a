#!/usr/bin/env tclsh
# ==========================================================================
# logic_tests.tcl        tests of the logic bench's figures
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]

proc logic {bench reset {netlist logic_outputs.v}} {
    set paths {}
    foreach name [list $bench $reset $netlist] { lappend paths [file join $::cases $name] }
    set status [catch {exec tclsh [file join $::root benches logic.tcl] -logs {*}$paths 2>@1} output]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}

proc figure {figures name} {
    if {[dict exists $figures $name]} { return [dict get $figures $name] }
    return ""
}

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

lassign [logic logic_tb_known.log logic_reset_clean.log] status figures
check logic_known_status {$status == 0}
check logic_known_failures {[figure $figures failures] eq "3"}
check logic_known_counts {[figure $figures periods] eq "14" && [figure $figures checks] eq "310"}
check logic_known_margin {[figure $figures capture_hold_ns] eq "2.876" && [figure $figures ph1e_lead_ns] eq "0.719"}
check logic_known_order {[figure $figures order_low_first] eq "3" && [figure $figures order_high_first] eq "4"}
check logic_clean_reset {[figure $figures unknown_outputs] eq "0" && [figure $figures missing_outputs] eq "0"}

lassign [logic logic_tb_clean.log logic_reset_known.log] status figures
check logic_clean_failures {$status == 0 && [figure $figures failures] eq "0"}
check logic_negative_margin {[figure $figures capture_hold_ns] eq "-0.250"}
check logic_reset_known {[figure $figures unknown_outputs] eq "5" && [figure $figures reset_samples] eq "1700"}

lassign [logic logic_tb_clean.log logic_reset_many.log] status figures
check logic_reset_past_list {$status == 0 && [figure $figures unknown_outputs] eq "25"}

# An output left out of the check list counts as unknown
lassign [logic logic_tb_clean.log logic_reset_missing_output.log] status figures
check logic_reset_missing_output {$status == 0 && [figure $figures unknown_outputs] eq "1" && [figure $figures missing_outputs] eq "1"}

# --------------------------------------------------------------------------
# The bench around a stand-in of the logic with set delays
# --------------------------------------------------------------------------

proc double {args} {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic_double_[pid]]
    file mkdir $work
    set log [file join $work bench.log]
    set defines {-DPASSES=1}
    foreach define $args { lappend defines -D$define }
    set built [catch {exec iverilog -g2012 {*}$defines -o [file join $work bench.vvp] \
        [file join $::root benches logic_tb.sv] [file join $::root model mdac_stage.sv] \
        [file join $::cases logic_double.sv] 2>@1} output]
    if {$built || [catch {exec vvp -n [file join $work bench.vvp] > $log 2>@1}]} {
        file delete -force $work
        return [list 1 {}]
    }
    set status [catch {exec tclsh [file join $::root benches logic.tcl] -logs $log \
        [file join $::cases logic_reset_clean.log] [file join $::cases logic_outputs.v] 2>@1} output]
    file delete -force $work
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}

lassign [double] status figures
check double_clean {$status == 0 && [figure $figures failures] eq "0" && [figure $figures periods] > 200}
check double_lead {[figure $figures ph1e_lead_ns] eq "0.700"}
check double_gap_after_ph2 {[figure $figures gap_ph2_ph1e_ns] eq "0.900"}
check double_hold {[figure $figures capture_hold_ns] eq "2.000"}
check double_orders {[figure $figures order_high_first] > 0 && [figure $figures order_low_first] > 0 && [figure $figures order_both_late] > 0 && [figure $figures order_both_never] > 0}
set periods [figure $figures periods]

# One failure in every period, and the margin read as set
lassign [double LEAD_NS=0.2] status figures
check double_short_lead {$status == 0 && [figure $figures ph1e_lead_ns] eq "0.200" && [figure $figures failures] == $periods}

# ph1 falling ahead of ph1e is a swapped edge and gives no ph1e-to-ph1
# interval
lassign [double LEAD_NS=-0.3] status figures
check double_swapped_lead {$status == 0 && [figure $figures failures] >= $periods && [figure $figures ph1e_lead_ns] eq ""}

lassign [double REOPEN] status figures
check double_reopened_window {$status == 0 && [figure $figures failures] > 0}

lassign [double NO_DEADLINE] status figures
check double_no_deadline {$status == 0 && [figure $figures failures] > 0}

lassign [double SWAP_SIGN] status figures
check double_swapped_sign {$status == 0 && [figure $figures failures] > 0}

lassign [double CLEAR_EARLY] status figures
check double_early_clear {$status == 0 && [figure $figures failures] >= $periods - 10}

# The worst period is found whichever comes first
foreach order {0 1} {
    lassign [double ALTERNATE ORDER=$order] status figures
    check double_alternate_$order {$status == 0 && [figure $figures ph1e_lead_ns] eq "0.700" && [figure $figures gap_ph2_ph1e_ns] eq "0.900" && [figure $figures capture_hold_ns] eq "2.000"}
}

# --------------------------------------------------------------------------
# Garbled and missing input must fail
# --------------------------------------------------------------------------

foreach log {logic_tb_garbled.log logic_tb_no_summary.log logic_tb_miscount.log logic_tb_summary_garbled.log
             logic_tb_after_summary.log logic_tb_empty.log logic_tb_absent.log} {
    lassign [logic $log logic_reset_clean.log] status figures
    check "rejects_[file rootname $log]" {$status != 0 && [figure $figures failures] eq ""}
}

foreach log {logic_reset_garbled.log logic_reset_no_summary.log logic_reset_miscount.log
             logic_reset_stray_output.log logic_reset_absent.log} {
    lassign [logic logic_tb_clean.log $log] status figures
    check "rejects_[file rootname $log]" {$status != 0 && [figure $figures unknown_outputs] eq ""}
}

lassign [logic logic_tb_clean.log logic_reset_clean.log logic_absent.v] status figures
check rejects_missing_netlist {$status != 0 && [figure $figures unknown_outputs] eq ""}

lassign [logic logic_tb_clean.log logic_reset_clean.log logic_tb_clean.log] status figures
check rejects_netlist_without_outputs {$status != 0 && [figure $figures unknown_outputs] eq ""}

# A run with no folder to work in cannot start
set saved [array get env SIGNOFF_DIR]
unset -nocomplain env(SIGNOFF_DIR)
set status [catch {exec tclsh [file join $root benches logic.tcl] 2>@1} output]
check rejects_run_without_folder {$status != 0 && ![regexp -line {^failures = } $output]}
set env(SIGNOFF_DIR) [file join $cases no_such_folder]
set status [catch {exec tclsh [file join $root benches logic.tcl] 2>@1} output]
check rejects_run_in_absent_folder {$status != 0 && ![regexp -line {^failures = } $output]}
unset env(SIGNOFF_DIR)
array set env $saved

finish
