#!/usr/bin/env tclsh
# ==========================================================================
# logic.tcl        Icarus runs of the logic bench and reset test
# ==========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# --------------------------------------------------------------------------
# Log readers
# --------------------------------------------------------------------------

# Every line of a bench log must be a failure, an order count, a margin,
# an event's earliest and latest time, or the one summary, which comes last.
proc bench_figures {log} {
    set failed 0
    set figures [dict create]
    set summary ""
    foreach line [read_lines $log] {
        if {$summary ne ""} { fail "$log: line after the summary: $line" }
        if {[regexp {^FAIL [0-9.]+ ns: \S} $line]} {
            incr failed
            puts stderr $line
        } elseif {[regexp {^order (\w+) = (\d+)$} $line -> name count]} {
            dict set figures order_$name $count
        } elseif {[regexp {^margin (\w+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^event (\w+) = (-?[0-9]+\.[0-9]+) (-?[0-9]+\.[0-9]+)$} $line -> name earliest latest]} {
            if {$earliest > $latest} { fail "$log: $name spans $earliest to $latest" }
            dict set figures ${name}_earliest_ns $earliest
            dict set figures ${name}_latest_ns $latest
        } elseif {[regexp {^logic_tb: periods = (\d+) checks = (\d+) failures = (\d+)$} $line -> periods checks failures]} {
            set summary $line
        } else {
            fail "$log: unparsed line: $line"
        }
    }
    if {$summary eq ""} { fail "$log: no summary line" }
    if {$periods == 0 || $checks == 0} { fail "$log: no period was checked" }
    if {$failed != $failures} { fail "$log: $failed failure lines against a summary of $failures" }
    dict set figures failures $failures
    dict set figures periods $periods
    dict set figures checks $checks
    return $figures
}

proc netlist_outputs {netlist} {
    set outputs {}
    foreach line [read_lines $netlist] {
        if {[regexp {^\s*output\s+(\w+)\s*;} $line -> name]} { lappend outputs $name }
    }
    if {[llength $outputs] == 0} { fail "$netlist: no output port" }
    return $outputs
}

# An output that the reset test leaves out counts as one unknown output.
proc reset_figures {log outputs} {
    set checked {}
    set listed 0
    set summary ""
    foreach line [read_lines $log] {
        if {$summary ne ""} { fail "$log: line after the summary: $line" }
        if {[regexp {^checked (\w+)$} $line -> name]} {
            if {$name ni $outputs} { fail "$log: $name is not an output of the logic" }
            lappend checked $name
        } elseif {[regexp {^UNKNOWN [0-9.]+ ns: \w+ is [xz]$} $line]} {
            incr listed
            puts stderr $line
        } elseif {[regexp {^logic_reset: samples = (\d+) unknown_outputs = (\d+)$} $line -> samples unknown]} {
            set summary $line
        } else {
            fail "$log: unparsed line: $line"
        }
    }
    if {$summary eq ""} { fail "$log: no summary line" }
    if {$samples == 0} { fail "$log: no sample was taken" }
    if {$listed != min($unknown, 20)} { fail "$log: $listed unknown lines against a summary of $unknown" }
    set missing 0
    foreach name $outputs {
        if {$name ni $checked} {
            puts stderr "logic.tcl: output $name is not in the reset test's check list"
            incr missing
        }
    }
    return [dict create unknown_outputs [expr {$unknown + $missing}] reset_samples $samples missing_outputs $missing]
}

proc print_figures {figures} {
    foreach name {failures unknown_outputs periods checks reset_samples missing_outputs} {
        if {[dict exists $figures $name]} { puts "$name = [dict get $figures $name]" }
    }
    dict for {name value} $figures {
        if {$name ni {failures unknown_outputs periods checks reset_samples missing_outputs}} {
            puts "$name = $value"
        }
    }
}

# Logs given on the command line are read alone, for the tests
if {[lindex $argv 0] eq "-logs"} {
    if {[llength $argv] != 4} { fail "usage: logic.tcl -logs bench.log reset.log netlist.v" }
    lassign [lrange $argv 1 end] bench_log reset_log netlist
    set figures [bench_figures $bench_log]
    set figures [dict merge $figures [reset_figures $reset_log [netlist_outputs $netlist]]]
    print_figures $figures
    exit 0
}
if {[llength $argv] != 0} { fail "usage: logic.tcl ?-logs bench.log reset.log netlist.v?" }

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set work $env(SIGNOFF_DIR)
if {![file isdirectory $work]} { fail "no folder $work" }

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit       $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
set kit_cells $kit/verilog/sky130_fd_sc_hd.v
set kit_udps  $kit/verilog/primitives.v
set liberty   $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist   $root/build/logic/mdac_logic.v
set model     $root/model/mdac_stage.sv
set bench     $root/benches/logic_tb.sv
set reset     $root/benches/logic_reset.sv
set sdf_script $root/benches/logic_sdf.tcl

foreach path [list $kit_cells $kit_udps $liberty $netlist $model $bench $reset $sdf_script] {
    if {![file isfile $path]} { fail "missing $path" }
}
foreach tool {iverilog vvp sta} {
    if {[auto_execok $tool] eq ""} { fail "missing tool $tool" }
}

cd $work

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see [file join [pwd] $log]: $message"
    }
}

# --------------------------------------------------------------------------
# Cell delays
# --------------------------------------------------------------------------

# OpenSTA takes the typical Liberty delays of the mapped cells, so the
# bench sees the edges' order and gaps. Icarus runs the kit's timing
# models with them. The timing view of lpflow_bleeder_1 names a pin it
# lacks, so its guard is defined to skip it.
set env(LOGIC_NETLIST) $netlist
set env(LOGIC_LIBERTY) $liberty
set env(LOGIC_SDF) [file join $work mdac_logic.sdf]
run sdf.log sta -no_init -exit $sdf_script
if {![regexp -line {^logic_sdf.tcl: \d+ arcs} [join [read_lines sdf.log] \n]] || ![file isfile mdac_logic.sdf]} {
    fail "OpenSTA wrote no delays, see [file join $work sdf.log]"
}
if {[regexp -line {^Error} [join [read_lines sdf.log] \n]]} { fail "OpenSTA reported an error, see [file join $work sdf.log]" }

# --------------------------------------------------------------------------
# Self-checking bench
# --------------------------------------------------------------------------

run logic_tb_compile.log iverilog -g2012 -gspecify -DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V \
    "-DSDF_FILE=\"mdac_logic.sdf\"" -I $kit/verilog -o logic_tb.vvp \
    $bench $model $netlist $kit_udps $kit_cells
run logic_tb.log vvp -n logic_tb.vvp

# --------------------------------------------------------------------------
# Reset test
# --------------------------------------------------------------------------

# The functional view with a unit delay of 1 ns on the latches, as the
# kit's models are meant to be run. Timing plays no part in this test.
run logic_reset_compile.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $kit/verilog -o logic_reset.vvp \
    $reset $netlist $kit_udps $kit_cells
run logic_reset.log vvp -n logic_reset.vvp

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

set figures [bench_figures logic_tb.log]
set figures [dict merge $figures [reset_figures logic_reset.log [netlist_outputs $netlist]]]
print_figures $figures
