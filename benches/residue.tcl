#!/usr/bin/env tclsh
# ==========================================================================
# residue.tcl        residue and gain figures from a stage run log
# ==========================================================================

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
set log [expr {$argc > 0 ? [lindex $argv 0] : [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] run.log]}]
if {[catch {open $log} channel]} { fail "cannot read $log" }
set conversions {}
foreach line [split [read $channel] "\n"] {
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

# --------------------------------------------------------------------------
# Residue error, offset removed
# --------------------------------------------------------------------------

set wrong_codes 0
set errors_v {}
set wrong {}
foreach conversion $conversions {
    lassign $conversion vin vres d1 d0 cm
    set code [stage_code $d1 $d0]
    set bad [expr {$code eq "" || $code != [expected_code $vin]}]
    incr wrong_codes $bad
    lappend wrong $bad
    if {$code eq ""} { set code 0 }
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
# Interstage gain from the conversions with D = 0
# --------------------------------------------------------------------------

set xs {}
set ys {}
foreach conversion $conversions {
    lassign $conversion vin vres
    if {[expected_code $vin] == 0} {
        lappend xs $vin
        lappend ys $vres
    }
}
set gain_line ""
if {[llength $xs] >= 2} {
    set n [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx > 0} {
        set gain_line "gain_error_pct = [format %.6f [expr {($sxy / $sxx / 2.0 - 1.0) * 100.0}]]"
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
