#!/usr/bin/env tclsh
# ==========================================================================
# ota_tests.tcl        tests of the ota bench's booster-speed measure
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ota_tests_[pid]]
file mkdir $work

# --------------------------------------------------------------------------
# Decks with given booster and loop frequencies
# --------------------------------------------------------------------------

# Each entry of values is a vector or variable the measure reads; one left
# out stands for a bench that failed to measure it.
proc deck {values} {
    set lines [list "booster speed measure on given frequencies" "r1 a 0 1k" "v1 a 0 1" ".control" "op"]
    foreach {name value} $values {
        if {[string match {$*} $name]} {
            lappend lines "set [string range $name 1 end] = $value"
        } else {
            lappend lines "let $name = $value"
        }
    }
    lappend lines ".endc" ".include [file join $::root benches booster_speed.sp]" ".end"
    return [join $lines "\n"]
}

proc measure {name text} {
    return [run_deck $name $text {booster_speed|p2_over_booster} {error}]
}

# --------------------------------------------------------------------------
# Known answer, the slower booster picked in both orders
# --------------------------------------------------------------------------

foreach {case n p} {n_slower 150 240 p_slower 240 150} {
    lassign [measure $case [deck [list boost_n_ugf_mhz $n boost_p_ugf_mhz $p {$loop_mhz} 100 {$p2_value} 1200]]] errors figures
    check "booster_${case}_runs" {$errors == 0 && [dict size $figures] == 2}
    check "booster_${case}_speed" {[near [dict get $figures booster_speed] 1.5 1e-6]}
    check "booster_${case}_second_pole" {[near [dict get $figures p2_over_booster] 5.0 1e-6]}
}

# A loop twice as fast halves the figure
lassign [measure faster_loop [deck {boost_n_ugf_mhz 150 boost_p_ugf_mhz 240 {$loop_mhz} 200 {$p2_value} 1200}]] errors figures
check booster_scales_with_loop {$errors == 0 && [near [dict get $figures booster_speed] 0.75 1e-6]}

# --------------------------------------------------------------------------
# A missing booster or loop figure must fail
# --------------------------------------------------------------------------

lassign [measure missing_booster [deck {boost_n_ugf_mhz 150 {$loop_mhz} 100 {$p2_value} 1200}]] errors figures
check booster_rejects_missing_booster {![dict exists $figures booster_speed]}
lassign [measure missing_loop [deck {boost_n_ugf_mhz 150 boost_p_ugf_mhz 240 {$p2_value} 1200}]] errors figures
check booster_rejects_missing_loop {![dict exists $figures booster_speed] || ![string is double -strict [dict get $figures booster_speed]]}

file delete -force $work
finish
