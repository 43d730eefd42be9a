#!/usr/bin/env tclsh
# ==========================================================================
# routed_netlist.tcl   routed logic as kit-cell SPICE with wire loads
# ==========================================================================

proc fail {message} {
    puts stderr "routed_netlist: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} [string trimleft [string trim $name] \\] _ name
    return $name
}

if {[llength $argv] != 3} {
    fail "usage: routed_netlist.tcl work_folder mapped_spice routed_spice"
}
lassign $argv work mapped_spice routed_spice

set results [file join $work results sky130hd mdac_logic base]
if {[info exists env(PDK_ROOT)]} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set kit_spice $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set top       mdac_logic
set supplies  {vdd vss}

# --------------------------------------------------------------------------
# Kit cells
# --------------------------------------------------------------------------

set pin_order [dict create]
set has_devices [dict create]
set cell_type ""
foreach line [split [read_text $kit_spice] \n] {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell_type pins]} {
        dict set pin_order $cell_type [regexp -all -inline {\S+} $pins]
        dict set has_devices $cell_type 0
    } elseif {$cell_type ne "" && [regexp {^[XxMm]} $line]} {
        dict set has_devices $cell_type 1
    }
}

set supply_pins {VPWR vdd VPB vdd VGND vss VNB vss}

# --------------------------------------------------------------------------
# Ports of the mapped netlist
# --------------------------------------------------------------------------

if {![regexp -line "^\\.subckt\\s+$top\\s+(.*)\$" [read_text $mapped_spice] -> mapped_ports]} {
    fail "no .subckt $top in $mapped_spice"
}
set ports [regexp -all -inline {\S+} $mapped_ports]
if {[lrange $ports 0 1] ne $supplies} {
    fail "$mapped_spice does not start its ports with $supplies"
}
set signal_ports [lrange $ports 2 end]

# --------------------------------------------------------------------------
# Routed Verilog
# --------------------------------------------------------------------------

set verilog [read_text [file join $results 6_final.v]]
regsub -all {/\*.*?\*/} $verilog {} verilog
regsub -all -line {//.*$} $verilog {} verilog

set verilog_ports {}
set instances {}
foreach statement [split $verilog ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} { continue }
    if {[regexp {^module\s} $statement]} { continue }
    if {[regexp {^(input|output|inout)\s+(.*)$} $statement -> direction names]} {
        if {[string first "\[" $names] >= 0} {
            fail "bus port '$statement' is not handled"
        }
        foreach name [split $names ,] {
            lappend verilog_ports [spice_name $name]
        }
        continue
    }
    if {[regexp {^wire\s} $statement]} { continue }
    if {[regexp {^assign\s} $statement]} {
        fail "assignment '$statement' in the routed netlist is not handled"
    }
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell_type name body]} {
        fail "unparsed statement '$statement'"
    }
    set connections [dict create]
    foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
        dict set connections $pin $net
    }
    lappend instances [list [spice_name $name] $cell_type $connections]
}

if {[lsort $verilog_ports] ne [lsort $signal_ports]} {
    fail "routed ports {$verilog_ports} differ from the mapped ports {$signal_ports}"
}

# --------------------------------------------------------------------------
# Placed cells outside the Verilog
# --------------------------------------------------------------------------

# The routed Verilog leaves out cells without signal pins. Fill and tap
# cells hold no devices and are left out here too. Any other such cell
# (a decap) is added on the supplies.
set def [read_text [file join $results 6_final.def]]
if {![regexp {\nCOMPONENTS\s+(\d+)\s*;(.*?)\nEND COMPONENTS} $def -> component_count components]} {
    fail "no COMPONENTS section in 6_final.def"
}
set placed [regexp -all -inline -line {^\s*-\s+(\S+)\s+(\S+)} $components]
if {[llength $placed] != 3 * $component_count} {
    fail "6_final.def lists [expr {[llength $placed] / 3}] of $component_count components"
}
# Signal pins of placed cells, from the DEF's NETS section. The routed
# Verilog leaves out antenna diodes, which must load their nets.
set def_nets ""
regexp {\nNETS\s+\d+\s*;(.*?)\nEND NETS} $def -> def_nets
set def_pins [dict create]
foreach net_text [split $def_nets ";"] {
    if {![regexp {^\s*-\s+(\S+)(.*)$} $net_text -> net_name body]} { continue }
    foreach {match instance pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $body] {
        if {$instance ne "PIN"} { dict set def_pins [spice_name $instance]/$pin $net_name }
    }
}

set in_verilog [dict create]
foreach instance $instances {
    dict set in_verilog [lindex $instance 0] [lindex $instance 1]
}
set left_out 0
foreach {match name cell_type} $placed {
    set name [spice_name $name]
    if {[dict exists $in_verilog $name]} {
        if {[dict get $in_verilog $name] ne $cell_type} {
            fail "$name is $cell_type in the DEF and [dict get $in_verilog $name] in the Verilog"
        }
        continue
    }
    if {![dict exists $has_devices $cell_type]} {
        fail "no .subckt for $cell_type in $kit_spice"
    }
    if {![dict get $has_devices $cell_type]} {
        incr left_out
        continue
    }
    set connections [dict create]
    foreach pin [dict get $pin_order $cell_type] {
        if {[dict exists $supply_pins $pin]} { continue }
        if {![dict exists $def_pins $name/$pin]} {
            fail "$name ($cell_type) is missing from the routed Verilog and its $pin from the DEF's nets"
        }
        dict set connections $pin [dict get $def_pins $name/$pin]
    }
    lappend instances [list $name $cell_type $connections]
}
if {[llength $instances] + $left_out != $component_count} {
    fail "[llength $instances] cells and $left_out left out do not make $component_count components"
}

# --------------------------------------------------------------------------
# Wire capacitance
# --------------------------------------------------------------------------

# Each net gets its total from the SPEF, coupling included, as one
# capacitor to vss. The total must equal the sum of the net's *CAP lines
# to the SPEF's printed precision.
set spef [read_text [file join $results 6_final.spef]]
if {![regexp -line {^\*C_UNIT\s+1\s+PF\s*$} $spef]} {
    fail "6_final.spef is not in pF"
}
set sections [split [string map [list "*D_NET" \x00] $spef] \x00]
set header [lindex $sections 0]
set net_sections [lrange $sections 1 end]
if {$net_sections eq ""} {
    fail "no *D_NET in 6_final.spef"
}

set name_map [dict create]
foreach {match index name} [regexp -all -inline -line {^\*(\d+)\s+(\S+)\s*$} $header] {
    dict set name_map "*$index" $name
}

set wire_cap [dict create]
foreach section $net_sections {
    set section "*D_NET$section"
    if {![regexp {\n\s*\*END\s*$} $section]} {
        fail "net section without *END in 6_final.spef"
    }
    if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)} $section -> key total]} {
        fail "unparsed net header in 6_final.spef"
    }
    if {![string is double -strict $total] || $total < 0} {
        fail "net $key has total capacitance '$total'"
    }
    set net [expr {[dict exists $name_map $key] ? [dict get $name_map $key] : $key}]
    set net [spice_name $net]
    set sum 0.0
    set in_cap 0
    set cap_lines 0
    foreach line [split $section \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "*"} {
            set in_cap [expr {$line eq "*CAP"}]
            continue
        }
        if {!$in_cap || $line eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] ni {3 4} || ![string is double -strict [lindex $fields end]]} {
            fail "net $net: unparsed capacitance '$line'"
        }
        set sum [expr {$sum + [lindex $fields end]}]
        incr cap_lines
    }
    if {$cap_lines == 0} {
        fail "net $net has no *CAP lines"
    }
    if {abs($sum - $total) > 1e-4 * $total + 1e-8} {
        fail "net $net: *CAP lines add to $sum pF, not $total pF"
    }
    if {[dict exists $wire_cap $net]} {
        fail "net $net appears twice in 6_final.spef"
    }
    dict set wire_cap $net $total
}

# --------------------------------------------------------------------------
# SPICE netlist
# --------------------------------------------------------------------------

set nets_used [dict create]
foreach port $signal_ports {
    dict set nets_used $port 1
}

set lines {}
lappend lines "* Generated by flow/routed_netlist.tcl from the routed netlist and SPEF of flow/run_flow.tcl"
lappend lines "* Kit cells sky130_fd_sc_hd, pins in the order of sky130_fd_sc_hd.spice"
lappend lines "* Fill and tap cells hold no devices and are left out"
lappend lines ""
lappend lines ".subckt ${top}_routed [join $ports]"

foreach instance [lsort -index 0 $instances] {
    lassign $instance name cell_type connections
    if {![dict exists $pin_order $cell_type]} {
        fail "no .subckt for $cell_type in $kit_spice"
    }
    set nets {}
    foreach pin [dict get $pin_order $cell_type] {
        if {[dict exists $supply_pins $pin]} {
            lappend nets [dict get $supply_pins $pin]
        } elseif {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
            set net [spice_name [dict get $connections $pin]]
            dict set nets_used $net 1
            lappend nets $net
        } else {
            fail "$name ($cell_type) has no connection on $pin"
        }
    }
    foreach pin [dict keys $connections] {
        if {$pin ni [dict get $pin_order $cell_type]} {
            fail "$name ($cell_type) has no pin $pin in the kit"
        }
    }
    lappend lines "X$name [join $nets] $cell_type"
}

lappend lines ""
lappend lines "* Wire capacitance of each net from the SPEF"
foreach net [lsort [dict keys $nets_used]] {
    if {![dict exists $wire_cap $net]} {
        fail "net $net has no capacitance in 6_final.spef"
    }
    lappend lines [format "Cw_%s %s vss %.6gp" $net $net [expr {[dict get $wire_cap $net]}]]
}
foreach net [dict keys $wire_cap] {
    if {![dict exists $nets_used $net]} {
        fail "6_final.spef holds net $net that no cell uses"
    }
}

lappend lines ".ends ${top}_routed"

file mkdir [file dirname $routed_spice]
set handle [open $routed_spice w]
puts $handle [join $lines \n]
close $handle
puts "routed_netlist: [llength $instances] cells, [dict size $nets_used] nets, $left_out fill and tap cells left out"
