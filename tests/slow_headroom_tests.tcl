#!/usr/bin/env tclsh
# ==========================================================================
# slow_headroom_tests.tcl        tests of the slow_headroom judgement that
#                                the ota_slow_levels bench includes
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] slow_headroom_tests_[pid]]
file mkdir $work

# --------------------------------------------------------------------------
# Decks with given margins and levels
# --------------------------------------------------------------------------

set devices {
    vds_tail vds_pair_a vds_pair_b vds_casc_n1 vds_casc_n2 vds_casc_p3 vds_casc_p4 vds_load_1 vds_load_2
    vds_na_tail vds_na_in1 vds_na_in2 vds_na_snk1 vds_na_snk2 vds_na_cas1 vds_na_cas2 vds_na_mir
    vds_nb_tail vds_nb_in1 vds_nb_in2 vds_nb_snk1 vds_nb_snk2 vds_nb_cas1 vds_nb_cas2 vds_nb_mir
    vds_pa_tail vds_pa_in1 vds_pa_in2 vds_pa_src1 vds_pa_src2 vds_pa_cas1 vds_pa_cas2 vds_pa_mir
    vds_pb_tail vds_pb_in1 vds_pb_in2 vds_pb_src1 vds_pb_src2 vds_pb_cas1 vds_pb_cas2 vds_pb_mir
}

# Every device at 0.3 V and every level in the middle of its window, the
# windows and margin of the bench; changes overrides some of them, and a
# name given as "-" is left out, as a bench that failed to measure it.
proc deck {changes} {
    set values {refn_level 0.25 refp_level 0.275 vcmi_v 0.65 out_cm_mv 0 out_cm1_mv 0}
    foreach name $::devices { dict set values $name 0.3 }
    foreach {name value} $changes {
        if {$value eq "-"} { dict unset values $name } else { dict set values $name $value }
    }
    set lines [list "slow headroom judgement on given levels" "r1 a 0 1k" "v1 a 0 1"]
    lappend lines ".csparam margin = 0.1" \
        ".csparam refn_lo = 0.1 refn_hi = 0.4 refp_lo = 0.1 refp_hi = 0.45" \
        ".csparam vcmi_lo = 0.55 vcmi_hi = 0.75 cm_max_mv = 10" ".control" "op"
    dict for {name value} $values { lappend lines "let $name = $value" }
    lappend lines ".endc" ".include [file join $::root benches slow_headroom.sp]" ".end"
    return [join $lines "\n"]
}

proc judge {name changes} {
    return [run_deck $name [deck $changes] {slow_headroom_v|device_headroom} {^error|no such vector}]
}

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

# Nothing short: the output common mode's 10 mV of room is the smallest
lassign [judge all_met {}] errors figures
check headroom_all_met {$errors == 0 && [near [dict get $figures slow_headroom_v] 0.01 1e-9]}
check headroom_device_room {[near [dict get $figures device_headroom] 0.2 1e-9]}

# One device 5 mV beyond its margin, in the first and the last place
foreach device {vds_tail vds_pb_mir vds_na_cas2} {
    lassign [judge device_$device [list $device 0.105]] errors figures
    check headroom_picks_$device {$errors == 0 && [near [dict get $figures slow_headroom_v] 0.005 1e-9]}
}

# --------------------------------------------------------------------------
# Unequal values in both orders: a device against a level
# --------------------------------------------------------------------------

lassign [judge device_before_level {vds_casc_n1 0.103 refp_level 0.444}] errors figures
check headroom_device_smaller {$errors == 0 && [near [dict get $figures slow_headroom_v] 0.003 1e-9]}
lassign [judge level_before_device {vds_casc_n1 0.106 refp_level 0.448}] errors figures
check headroom_level_smaller {$errors == 0 && [near [dict get $figures slow_headroom_v] 0.002 1e-9]}

# --------------------------------------------------------------------------
# A level outside its window makes the figure negative, on either side
# --------------------------------------------------------------------------

lassign [judge refp_low {refp_level 0.0044}] errors figures
check headroom_refp_below {$errors == 0 && [near [dict get $figures slow_headroom_v] -0.0956 1e-9]}
lassign [judge refn_high {refn_level 0.43}] errors figures
check headroom_refn_above {$errors == 0 && [near [dict get $figures slow_headroom_v] -0.03 1e-9]}
lassign [judge vcmi_low {vcmi_v 0.5}] errors figures
check headroom_vcmi_below {$errors == 0 && [near [dict get $figures slow_headroom_v] -0.05 1e-9]}
lassign [judge cm_sampling {out_cm1_mv -14}] errors figures
check headroom_sampling_cm {$errors == 0 && [near [dict get $figures slow_headroom_v] -0.004 1e-9]}
lassign [judge device_negative {vds_load_2 0.02}] errors figures
check headroom_device_below {$errors == 0 && [near [dict get $figures slow_headroom_v] -0.08 1e-9]}

# --------------------------------------------------------------------------
# A missing margin or level must fail
# --------------------------------------------------------------------------

lassign [judge missing_device {vds_nb_snk2 -}] errors figures
check headroom_rejects_missing_device {$errors > 0}
lassign [judge missing_level {vcmi_v -}] errors figures
check headroom_rejects_missing_level {$errors > 0}

file delete -force $work
finish
