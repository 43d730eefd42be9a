#!/usr/bin/env tclsh
# ==========================================================================
# switch_tests.tcl        tests of benches/top_switch.tcl
# ==========================================================================
#
# Each case writes a small top_switch netlist and a waveform table at run
# time, with levels chosen so that every figure has a hand-worked answer.

source [file join [file dirname [file normalize [info script]]] harness.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] switch_tests_[pid]]
file mkdir $scratch

# Four devices: the two switches, the gate's discharge and a device whose
# gate stands over its body with its channel off (gate, source and drain
# all near boost).
set cell {* top_switch for the tests, four devices
.subckt top_switch vdd vss on_b vboot vcmi topp topn
XMSP topp gate vcmi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.2
XMSN topn gate vcmi vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.2
XMOFF gate on_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMX gate boost
+ boost vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
.ends top_switch
}


# Plate offset from vcmi after the kick at 8 ns into a period: 0.25 V,
# falling with the time constant given for that period.
proc plate {time taus sign} {
    set start 108e-9
    foreach tau $taus {
        if {$time >= $start && $time < $start + 50e-9} {
            set age [expr {$time - $start}]
            if {$age < 0.1e-9} { return [expr {$sign * 2.5 * $age / 1e-9}] }
            return [expr {$sign * 0.25 * exp(-($age - 0.1e-9) / $tau)}]
        }
        set start [expr {$start + 50e-9}]
    }
    return 0.0
}

# options: gate and boost of each instance (held from 50 ns on), the time
# constants of each plate in each of the two periods, and edits of the
# table (drop a column, garble a value).
proc waves {name args} {
    set o [dict merge {
        sum_gate 1.90 next_gate 1.95 sum_boost 2.10 next_boost 2.20
        sum_p {0.8e-9 0.7e-9} sum_n {0.7e-9 0.6e-9}
        next_p {0.4e-9 0.3e-9} next_n {0.3e-9 0.35e-9}
        drop {} garble 0 rows 10500
    } $args]
    set names {time v(vdd) v(vss) v(ph1e_b) v(vcm) v(vcmi) v(sump) v(sumn) v(nextp) v(nextn)
               v(xsum.gate) v(xsum.boost) v(xnext.gate) v(xnext.boost)}
    set keep {}
    set k 0
    foreach n $names {
        if {$n ni [dict get $o drop]} { lappend keep $k }
        incr k
    }
    set lines [list [join [lmap k $keep {lindex $names $k}] " "]]
    for {set i 0} {$i < [dict get $o rows]} {incr i} {
        set t [expr {$i * 0.02e-9}]
        # Before 50 ns a spike of 2.6 V on the gates, which the stress
        # figure must not read (the operating point's floating plates).
        if {$t < 50e-9} {
            set sg 2.6; set ng 2.6; set sb 2.6; set nb 2.6
        } else {
            set sg [dict get $o sum_gate]; set ng [dict get $o next_gate]
            set sb [dict get $o sum_boost]; set nb [dict get $o next_boost]
        }
        set row [list $t 1.8 0.0 0.0 0.9 0.9 \
            [expr {0.9 + [plate $t [dict get $o sum_p] 1]}] \
            [expr {0.9 + [plate $t [dict get $o sum_n] -1]}] \
            [expr {0.9 + [plate $t [dict get $o next_p] 1]}] \
            [expr {0.9 + [plate $t [dict get $o next_n] -1]}] \
            $sg $sb $ng $nb]
        set row [lmap k $keep {format %.7e [lindex $row $k]}]
        if {[dict get $o garble] && $i == 5000} { lset row 3 "1.2.3" }
        lappend lines [join $row " "]
    }
    return [write_scratch $name.txt "[join $lines \n]\n"]
}

proc run_switch {waves netlist} {
    set status [catch {exec tclsh [file join $::root benches top_switch.tcl] $waves $netlist 2>@1} output]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
        if {[regexp {^worst stress: (\S+)} $line -> where]} { dict set figures stress_at $where }
    }
    return [list $status $figures]
}

set netlist [write_scratch cells.spice $cell]

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

# Stress: XMOFF's drain-source is the gate, 1.95 V in xnext. Gate over
# body with the channel off: XMX, boost 2.20 V over vss, 0.22 V beyond
# 1.98 V. Time constants: a central difference over 2h, with h from 0.10
# to 0.12 ns on this grid, reads h / sinh(h / tau): 0.7970 to 0.7979 ns
# for 0.8 ns, 0.3941 to 0.3959 ns for 0.4 ns.
lassign [run_switch [waves known] $netlist] status figures
check switch_known_status {$status == 0}
check switch_known_stress {[near [dict get $figures stress_v] 1.95 1e-4] && [string match xnext.XMOFF* [dict get $figures stress_at]]}
check switch_known_gate_body {[near [dict get $figures gate_body_excess_v] 0.22 1e-4]}
check switch_known_sum_tau {[near [dict get $figures sum_tau_ns] 0.7975 0.0015]}
check switch_known_next_tau {[near [dict get $figures next_tau_ns] 0.3950 0.0015]}

# --------------------------------------------------------------------------
# Both orders: the worst instance, plate and period is picked either way
# --------------------------------------------------------------------------

lassign [run_switch [waves swapped sum_gate 1.95 next_gate 1.90 sum_boost 2.20 next_boost 2.10 \
    sum_p {0.6e-9 0.7e-9} sum_n {0.7e-9 0.8e-9} next_p {0.3e-9 0.35e-9} next_n {0.3e-9 0.4e-9}] $netlist] status figures
check switch_order_stress {$status == 0 && [near [dict get $figures stress_v] 1.95 1e-4] && [string match xsum.XMOFF* [dict get $figures stress_at]]}
check switch_order_gate_body {[near [dict get $figures gate_body_excess_v] 0.22 1e-4]}
check switch_order_sum_tau {[near [dict get $figures sum_tau_ns] 0.7975 0.0015]}
check switch_order_next_tau {[near [dict get $figures next_tau_ns] 0.3950 0.0015]}

# --------------------------------------------------------------------------
# Missing and garbled input must fail
# --------------------------------------------------------------------------

set base [waves base]
lassign [run_switch [waves no_gate drop v(xnext.gate)] $netlist] status figures
check switch_rejects_missing_node {$status != 0 && ![dict exists $figures stress_v]}
lassign [run_switch [waves garbled garble 1] $netlist] status figures
check switch_rejects_garbled_value {$status != 0 && ![dict exists $figures stress_v]}
lassign [run_switch [waves short rows 50] $netlist] status figures
check switch_rejects_short_table {$status != 0 && ![dict exists $figures stress_v]}
lassign [run_switch [waves flat sum_p {}] $netlist] status figures
check switch_rejects_no_kick {$status != 0 && ![dict exists $figures sum_tau_ns]}
lassign [run_switch [waves still sum_p {1 1}] $netlist] status figures
check switch_rejects_unsettled {$status != 0 && ![dict exists $figures sum_tau_ns]}
lassign [run_switch [file join $scratch absent.txt] $netlist] status figures
check switch_rejects_absent_table {$status != 0 && ![dict exists $figures stress_v]}
lassign [run_switch $base [file join $scratch absent.spice]] status figures
check switch_rejects_absent_netlist {$status != 0 && ![dict exists $figures stress_v]}
lassign [run_switch $base [write_scratch other.spice ".subckt other a b\nR1 a b 1\n.ends other\n"]] status figures
check switch_rejects_no_cell {$status != 0 && ![dict exists $figures stress_v]}

file delete -force $scratch
finish
