#!/usr/bin/env tclsh
# ==========================================================================
# run_flow.tcl   stock ORFS flow of mdac_logic, slack and violations
# ==========================================================================

set flow_setup [file dirname [file normalize [info script]]]
source [file join $flow_setup flow_figures.tcl]

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

# --------------------------------------------------------------------------
# Arguments
# --------------------------------------------------------------------------

set report_only 0
if {[lindex $argv 0] eq "-report-only"} {
    set report_only 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 1} {
    fail "usage: run_flow.tcl ?-report-only? ?work_folder?"
}
if {[llength $argv] == 1} {
    set work [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    fail "no work folder given and SIGNOFF_DIR is not set"
}
set work [file normalize $work]
if {[file exists [file join $work .git]] || $work eq [file normalize [file join $flow_setup ..]]} {
    fail "$work is a source tree, not a work folder"
}

# --------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------

# The flow is stopped after 15 minutes and held to 8 GB, so that a run
# that has lost its way fails instead of starving the machine.
set time_limit 900
set memory_kb  8000000

if {!$report_only} {
    if {![info exists env(FLOW_HOME)] || ![file isfile $env(FLOW_HOME)/Makefile]} {
        fail "FLOW_HOME does not hold the OpenROAD flow"
    }
    # A complete run each time, so that every report comes from this run
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set log [file join $work flow.log]
    set command [list make -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $flow_setup config.mk] WORK_HOME=$work]
    set start [clock seconds]
    set status [catch {
        exec bash -c "ulimit -v $memory_kb && exec timeout $time_limit [join $command]" \
            >& $log
    } result]
    set elapsed [expr {[clock seconds] - $start}]
    if {$status} {
        set handle [open $log r]
        set lines [split [read $handle] \n]
        close $handle
        puts stderr [join [lrange $lines end-20 end] \n]
        fail "flow failed after $elapsed s, see $log"
    }
    puts "flow finished in $elapsed s, $work"
}

# --------------------------------------------------------------------------
# Protected cells
# --------------------------------------------------------------------------

# Every kit cell kept in the RTL must reach the routed netlist unchanged.
set handle [open [file join $flow_setup .. rtl mdac_logic.sv] r]
set rtl [read $handle]
close $handle
set kept [regexp -all -inline {\(\*\s*keep\s*\*\)\s*(sky130_fd_sc_hd__\w+)\s+(\w+)} $rtl]
if {$kept eq ""} {
    fail "no kept cells found in rtl/mdac_logic.sv"
}

set routed_netlist [file join $work results sky130hd mdac_logic base 6_final.v]
if {![file isfile $routed_netlist]} {
    fail "missing routed netlist $routed_netlist"
}
set handle [open $routed_netlist r]
set routed [read $handle]
close $handle
foreach {match cell_type name} $kept {
    if {![regexp "\\m${cell_type}\\s+${name}\\s*\\(" $routed]} {
        fail "$name ($cell_type) did not reach the routed netlist unchanged"
    }
}

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

if {[catch {flow_figures::run_figures $work} figures]} {
    fail $figures
}
puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.4f"  [dict get $figures hold_slack_ns]]
puts [format "violations = %d"       [dict get $figures violations]]
