#!/usr/bin/env tclsh
# ==========================================================================
# flow_tests.tcl   tests of the flow's slack and violation figures
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $root flow flow_figures.tcl]

# Absolute paths, such as the inputs written below, pass through
proc case {name} {
    return [file join $::cases $name]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

set scratch [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_tests_[pid]]]
file mkdir $scratch

# Lines of a case in the opposite order
proc reversed {name} {
    set source [open [case $name]]
    set lines [lreverse [split [string trim [read $source]] "\n"]]
    close $source
    set path [file join $::scratch reversed_$name]
    set target [open $path w]
    puts $target [join $lines "\n"]
    close $target
    return $path
}

# --------------------------------------------------------------------------
# Slack of each corner
# --------------------------------------------------------------------------

set worst [flow_figures::corner_slack [case flow_slack_known.rpt]]
check slack_known_setup {[near [dict get $worst setup] 0.1251 1e-9]}
check slack_known_hold  {[near [dict get $worst hold] 0.2992 1e-9]}

# The worse corner is picked whichever it is and wherever it stands
foreach name {flow_slack_slow_worse.rpt flow_slack_fast_worse.rpt flow_slack_mixed.rpt} {
    foreach path [list [case $name] [reversed $name]] {
        set label [file rootname $name][expr {[string match */reversed_* $path] ? "_reversed" : ""}]
        set worst [flow_figures::corner_slack $path]
        check ${label}_setup {[near [dict get $worst setup] -0.2150 1e-9]}
        check ${label}_hold  {[near [dict get $worst hold] 0.0420 1e-9]}
    }
}

foreach name {missing_corner garbled unparsed untimed twice empty} {
    check slack_${name}_fails [list [fails [list flow_figures::corner_slack [case flow_slack_$name.rpt]]]]
}
check slack_absent_fails [fails {flow_figures::corner_slack [case flow_slack_absent.rpt]}]

# --------------------------------------------------------------------------
# Violations
# --------------------------------------------------------------------------

check route_drc_known   {[flow_figures::route_drc [case flow_route_known.json]] == 3}
check route_drc_missing [fails {flow_figures::route_drc [case flow_route_missing.json]}]
check route_drc_garbled [fails {flow_figures::route_drc [case flow_route_garbled.json]}]

check antenna_known   {[flow_figures::antenna_nets [case flow_route_known.log]] == 2}
check antenna_missing [fails {flow_figures::antenna_nets [case flow_route_no_antenna.log]}]

check limits_known   {[flow_figures::limit_violations [case flow_finish_known.rpt]] == 6}
check limits_no_cap  [fails {flow_figures::limit_violations [case flow_finish_no_cap.rpt]}]
check limits_garbled [fails {flow_figures::limit_violations [case flow_finish_garbled.rpt]}]

# --------------------------------------------------------------------------
# Whole run from its reports
# --------------------------------------------------------------------------

# A work folder laid out as the flow leaves it, filled from the cases
proc work_folder {name files} {
    set work [file join $::scratch $name]
    foreach {case target} $files {
        set path [file join $work $target]
        file mkdir [file dirname $path]
        file copy -force [case $case] $path
    }
    return $work
}

proc report_only {work} {
    set status [catch {exec tclsh [file join $::root flow run_flow.tcl] -report-only $work 2>@1} output]
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}

set base sky130hd/mdac_logic/base
set run_files [list \
    flow_slack_known.rpt   reports/$base/6_corner_slack.rpt \
    flow_finish_known.rpt  reports/$base/6_finish.rpt \
    flow_route_known.json  logs/$base/5_2_route.json \
    flow_route_known.log   logs/$base/5_2_route.log \
    flow_final.v           results/$base/6_final.v]

lassign [report_only [work_folder run_known $run_files]] status figures
check run_known_status     {$status == 0}
check run_known_setup      {[near [dict get $figures setup_slack_ns] 0.1251 1e-9]}
check run_known_hold       {[near [dict get $figures hold_slack_ns] 0.2992 1e-9]}
check run_known_violations {[dict get $figures violations] == 11}

set resized [lreplace $run_files end-1 end-1 flow_final_resized.v]
lassign [report_only [work_folder run_resized $resized]] status figures
check run_resized_fails {$status != 0 && ![dict exists $figures setup_slack_ns]}

set no_log [lreplace $run_files 6 7]
lassign [report_only [work_folder run_no_log $no_log]] status figures
check run_no_log_fails {$status != 0 && ![dict exists $figures violations]}

# --------------------------------------------------------------------------
# Routed netlist
# --------------------------------------------------------------------------

# The DEF and SPEF inputs are written here because layout and extraction
# files are never committed.

# Components are {instance cell x ?source?}, nets map a net to its pins
proc write_def {name components {nets {}}} {
    set text "VERSION 5.8 ;\nDESIGN mdac_logic ;\nUNITS DISTANCE MICRONS 1000 ;\n"
    append text "COMPONENTS [llength $components] ;\n"
    foreach component $components {
        lassign $component instance cell x source
        set origin [expr {$source eq "" ? "" : " + SOURCE $source"}]
        append text "    - $instance $cell$origin + PLACED ( $x 10880 ) N ;\n"
    }
    append text "END COMPONENTS\n"
    if {[dict size $nets]} {
        append text "NETS [dict size $nets] ;\n"
        dict for {net pins} $nets {
            append text "    - $net"
            foreach {instance pin} $pins { append text " ( $instance $pin )" }
            append text " + USE SIGNAL ;\n"
        }
        append text "END NETS\n"
    }
    append text "END DESIGN\n"
    return [write_scratch $name $text]
}

# The *CAP lines of net y add to its total only for an output_cap of 0.0020
proc write_spef {name output_cap} {
    return [write_scratch $name [string map [list @OUTPUT_CAP@ $output_cap] {*SPEF "ieee 1481-1999"
*DESIGN "mdac_logic"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 a
*2 n1
*3 y
*4 u1
*5 u2

*PORTS
a I
y O

*D_NET *1 0.0012
*CONN
*P a I
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 a 0.0005
2 *4:A 0.0004
3 a *2 0.0003
*RES
1 a *4:A 12.5
*END

*D_NET *2 0.002
*CONN
*I *4:Y O *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__buf_4
*CAP
1 *4:Y 0.0009
2 *5:A 0.0008
3 *2 a 0.0003
*RES
1 *4:Y *5:A 20.1
*END

*D_NET *3 0.003
*CONN
*I *5:X O *D sky130_fd_sc_hd__buf_4
*P y O
*CAP
1 *5:X 0.0010
2 y @OUTPUT_CAP@
*RES
1 *5:X y 30.2
*END
}]]
}

# Routed inputs
set cells {
    {FILLER_0_0          sky130_fd_sc_hd__fill_1        10120 DIST}
    {TAP_TAPCELL_ROW_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 10580 DIST}
    {u1                  sky130_fd_sc_hd__inv_1         11040}
    {u2                  sky130_fd_sc_hd__buf_4         12420}
}
set diode {ANTENNA_1 sky130_fd_sc_hd__diode_2 9660}
set nets  {a {PIN a u1 A} n1 {u1 Y u2 A} y {PIN y u2 X}}

set def          [write_def routed_small.def $cells]
set decap_def    [write_def routed_small_decap.def \
    [linsert $cells end {DECAP_0_9 sky130_fd_sc_hd__decap_3 14720 DIST}]]
set diode_def    [write_def routed_small_diode.def [linsert $cells 0 $diode] \
    [dict replace $nets a {PIN a ANTENNA_1 DIODE u1 A}]]
set unwired_def  [write_def routed_small_diode_unwired.def [linsert $cells 0 $diode] $nets]
set extra_def    [write_def routed_small_extra.def \
    [linsert $cells end {u3 sky130_fd_sc_hd__inv_1 14720}]]
set spef         [write_spef routed_small.spef 0.0020]
set garbled_spef [write_spef routed_small_garbled.spef 0.0040]

proc routed {name verilog def spef mapped} {
    set work [work_folder $name [list \
        $verilog results/$::base/6_final.v \
        $def     results/$::base/6_final.def \
        $spef    results/$::base/6_final.spef]]
    set out [file join $work routed.spice]
    set status [catch {exec tclsh [file join $::root flow routed_netlist.tcl] $work [case $mapped] $out 2>@1}]
    set lines {}
    if {[file exists $out]} {
        set handle [open $out]
        set lines [split [read $handle] "\n"]
        close $handle
    }
    return [list $status $lines]
}

lassign [routed routed_known routed_small.v $def $spef routed_small_mapped.spice] status lines
check routed_known_status    {$status == 0}
check routed_known_banner    {[string match "* Generated by flow/routed_netlist.tcl*" [lindex $lines 0]]}
check routed_known_ports     {".subckt mdac_logic_routed vdd vss a y" in $lines}
check routed_known_pins      {"Xu1 a vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1" in $lines}
check routed_known_cells     {[llength [lsearch -all $lines X*]] == 2}
check routed_known_input_cap {"Cw_a a vss 0.0012p" in $lines}
check routed_known_inner_cap {"Cw_n1 n1 vss 0.002p" in $lines}
check routed_known_output_cap {"Cw_y y vss 0.003p" in $lines}

lassign [routed routed_decap routed_small.v $decap_def $spef routed_small_mapped.spice] status lines
check routed_decap_kept {$status == 0 && "XDECAP_0_9 vss vss vdd vdd sky130_fd_sc_hd__decap_3" in $lines}

# An antenna diode is missing from the routed Verilog and takes its net
# from the DEF; without a net there it must fail
lassign [routed routed_diode routed_small.v $diode_def $spef routed_small_mapped.spice] status lines
check routed_diode_kept {$status == 0 && "XANTENNA_1 a vss vss vdd vdd sky130_fd_sc_hd__diode_2" in $lines}
lassign [routed routed_diode_unwired routed_small.v $unwired_def $spef routed_small_mapped.spice] status lines
check routed_diode_unwired_fails {$status != 0}

lassign [routed routed_garbled routed_small.v $def $garbled_spef routed_small_mapped.spice] status lines
check routed_garbled_fails {$status != 0}

lassign [routed routed_extra routed_small.v $extra_def $spef routed_small_mapped.spice] status lines
check routed_extra_cell_fails {$status != 0}

lassign [routed routed_ports routed_small.v $def $spef routed_small_ports.spice] status lines
check routed_ports_fail {$status != 0}

set work [work_folder routed_no_spef [list routed_small.v results/$base/6_final.v $def results/$base/6_final.def]]
check routed_no_spef_fails [catch {exec tclsh [file join $root flow routed_netlist.tcl] $work [case routed_small_mapped.spice] [file join $work out.spice] 2>@1}]

file delete -force $scratch

# --------------------------------------------------------------------------
# Summary
# --------------------------------------------------------------------------

finish
