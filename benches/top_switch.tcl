#!/usr/bin/env tclsh
# ==========================================================================
# top_switch.tcl        top-plate switch figures from its bench
# ==========================================================================

set oxide_limit  1.98
set inverted_vgs 0.4
set first_period 100e-9
set period       50e-9
set kick_at      8e-9
set stress_from  50e-9

proc fail {message} {
    puts stderr "top_switch.tcl: $message"
    exit 1
}

# Instance ports to bench nets; inner nodes are read as instance.node
set instances {
    xsum  {vdd vdd vss vss on_b ph1e_b vboot vcm vcmi vcmi topp sump  topn sumn}
    xnext {vdd vdd vss vss on_b ph1e_b vboot vcm vcmi vcmi topp nextp topn nextn}
}

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[llength $argv] == 2} {
    lassign $argv waves netlist
} elseif {[llength $argv] == 0} {
    set waves   [file join $folder top_switch.txt]
    set netlist [file join $folder cells.spice]
} else {
    fail "usage: top_switch.tcl ?waveforms netlist?"
}

# --------------------------------------------------------------------------
# Devices of the cell
# --------------------------------------------------------------------------

if {[catch {open $netlist} channel]} { fail "cannot read $netlist" }
set text [read $channel]
close $channel
if {![regexp -nocase {\n\.subckt\s+top_switch\s[^\n]*\n(.*?)\n\.ends} "\n$text" -> body]} {
    fail "no top_switch subcircuit in $netlist"
}
set devices {}
foreach line [split [string map {"\n+" " "} $body] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || [string index [lindex $words 0] 0] in {* .}} continue
    set model [lindex $words 5]
    if {[string match -nocase *fet* $model]} {
        set polarity [expr {[string match -nocase *pfet* $model] ? -1 : 1}]
        lappend devices [list [lindex $words 0] {*}[lrange $words 1 4] $polarity]
    }
}
if {[llength $devices] < 4} { fail "only [llength $devices] transistors in top_switch" }

# --------------------------------------------------------------------------
# Waveforms
# --------------------------------------------------------------------------

if {[catch {open $waves} channel]} { fail "cannot read $waves" }
set header [regexp -all -inline {\S+} [gets $channel]]
set column {}
set k 0
foreach name $header {
    regsub {^v\((.*)\)$} [string tolower $name] {\1} name
    dict set column $name $k
    incr k
}
set rows {}
while {[gets $channel line] >= 0} {
    set values [regexp -all -inline {\S+} $line]
    if {![llength $values]} continue
    if {[llength $values] != [llength $header]} { close $channel; fail "garbled line: $line" }
    foreach value $values {
        if {![string is double -strict $value]} { close $channel; fail "garbled line: $line" }
    }
    lappend rows $values
}
close $channel
if {[llength $rows] < 100} { fail "only [llength $rows] points in $waves" }

proc node_column {instance node} {
    set ports [dict get $::instances $instance]
    set net [expr {[dict exists $ports $node] ? [dict get $ports $node] : "$instance.$node"}]
    if {![dict exists $::column $net]} { fail "no waveform for $net" }
    return [dict get $::column $net]
}

# --------------------------------------------------------------------------
# Oxide stress and gate over body
# --------------------------------------------------------------------------

# A gate may stand more than the limit over the body only while its
# channel is inverted from end to end. Stress is read from the second
# period on, because the operating point leaves the floating plates at
# 0 V, where the first boosted edge finds them.
set stress 0.0
set stress_at ""
set excess -1e9
set excess_at ""
foreach instance [dict keys $instances] {
    foreach device $devices {
        lassign $device name drain gate source body polarity
        set cd [node_column $instance $drain]
        set cg [node_column $instance $gate]
        set cs [node_column $instance $source]
        set cb [node_column $instance $body]
        foreach row $rows {
            if {[lindex $row 0] < $::stress_from} continue
            set vd [lindex $row $cd]
            set vg [lindex $row $cg]
            set vs [lindex $row $cs]
            set vb [lindex $row $cb]
            foreach value [list [expr {abs($vg - $vs)}] [expr {abs($vg - $vd)}] [expr {abs($vd - $vs)}]] {
                if {$value > $stress} {
                    set stress $value
                    set stress_at "$instance.$name at [lindex $row 0]"
                }
            }
            set over_body [expr {$polarity * ($vg - $vb) - $oxide_limit}]
            set channel [expr {$polarity * $vg - max($polarity * $vs, $polarity * $vd)}]
            if {$channel < $::inverted_vgs && $over_body > $excess} {
                set excess $over_body
                set excess_at "$instance.$name at [lindex $row 0]"
            }
        }
    }
}

# --------------------------------------------------------------------------
# Time constants of the plates after the bottom-plate step
# --------------------------------------------------------------------------

# The plate's current flows only through the switch once the bottom plate
# has stepped, so tau = offset / (-d plate / dt), read where the offset
# from vcmi has fallen to 20% of its peak. vcmi itself is still moving
# then, which an exponential fit to the offset would take for the switch.
proc plate_tau {instance plate sign} {
    set cp [node_column $instance $plate]
    set cv [node_column $instance vcmi]
    set worst 0.0
    set periods 0
    set count [llength $::rows]
    set end [lindex $::rows end 0]
    for {set start [expr {$::first_period + $::kick_at}]} {$start + 10e-9 < $end} {set start [expr {$start + $::period}]} {
        set peak 0.0
        set peak_index -1
        for {set i 0} {$i < $count} {incr i} {
            set row [lindex $::rows $i]
            set time [lindex $row 0]
            if {$time > $start + 5e-9} break
            if {$time < $start} continue
            set offset [expr {$sign * ([lindex $row $cp] - [lindex $row $cv])}]
            if {$offset > $peak} {
                set peak $offset
                set peak_index $i
            }
        }
        if {$peak_index < 0 || $peak < 0.01} { fail "$instance $plate has no kick after [format %.1f [expr {$start * 1e9}]] ns" }
        set level [expr {0.2 * $peak}]
        set at -1
        for {set i $peak_index} {$i + 1 < $count} {incr i} {
            set row [lindex $::rows $i]
            if {[lindex $row 0] > $start + 15e-9} break
            if {$sign * ([lindex $row $cp] - [lindex $row $cv]) <= $level} {
                set at $i
                break
            }
        }
        if {$at < 0} { fail "$instance $plate does not fall to 20% of its kick after [format %.1f [expr {$start * 1e9}]] ns" }
        set row [lindex $::rows $at]
        set before $at
        set after $at
        while {$before > 0 && [lindex $row 0] - [lindex $::rows $before 0] < 0.1e-9} { incr before -1 }
        while {$after + 1 < $count && [lindex $::rows $after 0] - [lindex $row 0] < 0.1e-9} { incr after }
        set a [lindex $::rows $before]
        set b [lindex $::rows $after]
        set slope [expr {$sign * ([lindex $b $cp] - [lindex $a $cp]) / ([lindex $b 0] - [lindex $a 0])}]
        # The difference is the slope at the window's middle, which falls
        # between samples on ngspice's uneven steps: the offset is read
        # there too, by linear interpolation.
        set middle [expr {0.5 * ([lindex $a 0] + [lindex $b 0])}]
        set j $before
        while {$j + 1 < $after && [lindex $::rows [expr {$j + 1}] 0] <= $middle} { incr j }
        set p [lindex $::rows $j]
        set q [lindex $::rows [expr {$j + 1}]]
        set w [expr {($middle - [lindex $p 0]) / ([lindex $q 0] - [lindex $p 0])}]
        set offset [expr {$sign * ((1 - $w) * ([lindex $p $cp] - [lindex $p $cv]) + $w * ([lindex $q $cp] - [lindex $q $cv]))}]
        if {$slope >= 0} { fail "$instance $plate is not settling at [format %.2f [expr {[lindex $row 0] * 1e9}]] ns" }
        set tau [expr {-$offset / $slope}]
        if {$tau > $worst} { set worst $tau }
        incr periods
    }
    if {$periods == 0} { fail "no period after reset in the run" }
    return $worst
}

set sum_tau  [expr {max([plate_tau xsum topp 1], [plate_tau xsum topn -1])}]
set next_tau [expr {max([plate_tau xnext topp 1], [plate_tau xnext topn -1])}]

puts "worst stress: $stress_at"
puts "worst gate over body off the channel: $excess_at"
puts "stress_v = [format %.4f $stress]"
puts "gate_body_excess_v = [format %.4f $excess]"
puts "sum_tau_ns = [format %.4f [expr {$sum_tau * 1e9}]]"
puts "next_tau_ns = [format %.4f [expr {$next_tau * 1e9}]]"
