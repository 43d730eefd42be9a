#!/usr/bin/env tclsh
# ==========================================================================
# residue.tcl        residue and gain figures from a stage run log
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] solve3.tcl]

set span      1.0
set vref      0.5
set threshold 0.125
set limit_pct 0.2

proc fail {message} {
    puts stderr "residue.tcl: $message"
    exit 1
}

proc expected_code {vin} {
    if {$vin > $::threshold} { return 1 }
    if {$vin < -$::threshold} { return -1 }
    return 0
}

proc allowed_code {vin code} {
    if {$::judge eq "ideal"} { return [expr {$code == [expected_code $vin]}] }
    return [expr {abs(2.0 * $vin - $code * $::vref) <= $::vref}]
}

proc stage_code {d1 d0} {
    switch -- "$d1$d0" {
        10 { return 1 }
        01 { return 0 }
        00 { return -1 }
    }
    return ""
}

proc bit {volts} {
    return [expr {$volts > $::env(SIGNOFF_VDD) / 2.0 ? 1 : 0}]
}

# --------------------------------------------------------------------------
# Read conversions
# --------------------------------------------------------------------------

if {![info exists env(SIGNOFF_VDD)]} { set env(SIGNOFF_VDD) 1.8 }

# Near a threshold the redundancy accepts either code, so threshold runs
# (-judge dac) check the residue against the code that the DAC used.
set judge ideal
set arguments $argv
if {[lindex $arguments 0] eq "-judge"} {
    set judge [lindex $arguments 1]
    set arguments [lrange $arguments 2 end]
    if {$judge ni {ideal dac}} { fail "unknown judge '$judge'" }
}
if {[llength $arguments] > 1} { fail "usage: residue.tcl ?-judge ideal|dac? ?log?" }
set log [expr {[llength $arguments] ? [lindex $arguments 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] run.log]}]
if {[catch {open $log} channel]} { fail "cannot read $log" }
set conversions {}
set outputs {}
foreach line [split [read $channel] "\n"] {
    if {[regexp {^\s*own\s} $line]} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is integer -strict [lindex $words 1]] || ![string is double -strict [lindex $words 2]]} {
            fail "garbled line: $line"
        }
        lappend outputs [lindex $words 2]
        continue
    }
    if {![regexp {^\s*conv\s} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 7} { fail "garbled line: $line" }
    lassign $words tag index vin vres d1 d0 cm
    foreach value [list $index $vin $vres $d1 $d0 $cm] {
        if {![string is double -strict $value]} { fail "garbled line: $line" }
    }
    lappend conversions [list $vin $vres [bit $d1] [bit $d0] $cm]
}
close $channel
if {[llength $conversions] == 0} { fail "no conversion in $log" }

# The stage's own output at the end of phase 2, beside the held residue
if {[llength $outputs] && [llength $outputs] != [llength $conversions]} {
    fail "[llength $outputs] own outputs for [llength $conversions] conversions"
}

# --------------------------------------------------------------------------
# Residue error, offset removed
# --------------------------------------------------------------------------

set wrong_codes 0
set errors_v {}
set wrong {}
set codes {}
set ideal_v {}
foreach conversion $conversions {
    lassign $conversion vin vres d1 d0 cm
    set code [stage_code $d1 $d0]
    set bad [expr {$code eq "" || ![allowed_code $vin $code]}]
    incr wrong_codes $bad
    lappend wrong $bad
    if {$code eq ""} { set code 0 }
    lappend codes $code
    lappend ideal_v [expr {2.0 * $vin - $code * $vref}]
    lappend errors_v [expr {$vres - (2.0 * $vin - $code * $vref)}]
}
set offset [expr {[tcl::mathop::+ {*}$errors_v] / [llength $errors_v]}]
set worst 0.0
set failed 0
foreach error $errors_v bad $wrong {
    set pct [expr {abs($error - $offset) / $span * 100.0}]
    if {$pct > $worst} { set worst $pct }
    if {$bad || $pct > $limit_pct} { incr failed }
}

# --------------------------------------------------------------------------
# Interstage gain from the conversions that used D = 0
# --------------------------------------------------------------------------

proc gain_error_pct {xs ys} {
    set n [llength $xs]
    if {$n < 2} { return "" }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx <= 0} { return "" }
    return [format %.6f [expr {($sxy / $sxx / 2.0 - 1.0) * 100.0}]]
}

set xs {}
set ys {}
set own_ys {}
foreach conversion $conversions code $codes output $outputs {
    lassign $conversion vin vres
    if {$code == 0} {
        lappend xs $vin
        lappend ys $vres
        lappend own_ys $output
    }
}
set gain_line ""
set gain [gain_error_pct $xs $ys]
if {$gain ne ""} {
    set gain_line "gain_error_pct = $gain"
    if {[llength $outputs]} {
        append gain_line "\nown_gain_error_pct = [gain_error_pct $xs $own_ys]"
    }
}

# --------------------------------------------------------------------------
# Code step: error = a + b * residue + c * D, least squares
# --------------------------------------------------------------------------

# The gain term b takes finite gain and Cs/Cf, so c is the step that a
# reference drop leaves between code regions.

set step_line ""
if {[llength [lsort -unique $codes]] == 3 && [llength $codes] >= 4} {
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    foreach error $errors_v ideal $ideal_v code $codes {
        set basis [list 1.0 $ideal $code]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $error}]
        }
    }
    set fit [solve3 $matrix $vector]
    if {$fit ne ""} {
        set step [lindex $fit 2]
        set step_line "code_step_mv = [format %.5f [expr {$step * 1000.0}]]\ncode_step_pct = [format %.6f [expr {abs($step) / $span * 100.0}]]"
    }
}

# --------------------------------------------------------------------------
# Output common mode
# --------------------------------------------------------------------------

set first_cm [expr {abs([lindex $conversions 0 4]) * 1000.0}]
set worst_cm 0.0
foreach conversion $conversions {
    set cm [expr {abs([lindex $conversion 4]) * 1000.0}]
    if {$cm > $worst_cm} { set worst_cm $cm }
}

puts "conversions = [llength $conversions]"
puts "wrong_codes = $wrong_codes"
puts "errors = $failed"
puts "residue_error_pct = [format %.6f $worst]"
puts "offset_mv = [format %.4f [expr {$offset * 1000.0}]]"
puts "cm_first_mv = [format %.3f $first_cm]"
puts "cm_error_mv = [format %.3f $worst_cm]"
if {$gain_line ne ""} { puts $gain_line }
if {$step_line ne ""} { puts $step_line }
