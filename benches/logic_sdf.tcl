# ==========================================================================
# logic_sdf.tcl        typical cell delays of mdac_logic for Icarus
# ==========================================================================

# Run by OpenSTA: sta -no_init -exit benches/logic_sdf.tcl, with LOGIC_NETLIST,
# LOGIC_LIBERTY and LOGIC_SDF set by benches/logic.tcl.

foreach name {LOGIC_NETLIST LOGIC_LIBERTY LOGIC_SDF} {
    if {![info exists ::env($name)]} {
        puts stderr "logic_sdf.tcl: $name is not set"
        exit 1
    }
}

# --------------------------------------------------------------------------
# Delays at the loads of the transistor benches
# --------------------------------------------------------------------------

read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design mdac_logic

set_load 0.05 [all_outputs]
set_input_transition 0.1 [all_inputs]

set raw_path $::env(LOGIC_SDF).raw
write_sdf -include_typ -no_timestamp -no_version -digits 3 $raw_path

# --------------------------------------------------------------------------
# Arcs written as zero
# --------------------------------------------------------------------------

# The ph2 hold-off loop (ph2, ph2_late, ph1e, ph2) is cut by STA, and the
# arc at the cut is written with zero delay. Clear arcs of the latches are
# written as zero too. Each such arc takes its delay from report_dcalc,
# and an arc that still has none stops the run.
proc arc_delays {instance from to} {
    sta::redirect_string_begin
    report_dcalc -from $instance/$from -to $instance/$to -digits 3
    set report [sta::redirect_string_end]
    set rise ""
    set fall ""
    set direction ""
    foreach line [split $report \n] {
        if {[regexp {^\S+ [v^] -> \S+ ([v^])} $line -> direction]} continue
        if {[regexp {^Delay = ([-0-9.eE]+)} $line -> delay] && $direction ne ""} {
            if {$direction eq "^"} { set rise $delay } else { set fall $delay }
            set direction ""
        }
    }
    return [list $rise $fall]
}

proc triple {value} {
    if {$value eq ""} { return "()" }
    return "($value:$value:$value)"
}

set channel [open $raw_path]
set lines [split [read $channel] \n]
close $channel

set output {}
set instance ""
set in_check 0
set filled 0
foreach line $lines {
    if {[regexp {^\s*\(INSTANCE\s*([^)\s]*)\)} $line -> instance]} {
        lappend output $line
        continue
    }

    # Icarus annotates no interconnect, and these carry no delay here
    if {[regexp {^\s*\(INTERCONNECT\s+\S+\s+\S+\s+\(([-0-9.:]+)\)} $line -> value]} {
        foreach part [split $value :] {
            if {$part ne "" && $part != 0} {
                puts stderr "logic_sdf.tcl: interconnect delay $value in $line"
                exit 1
            }
        }
        continue
    }

    # Timing checks are dropped, since Icarus does not run them
    if {[regexp {^\s*\(TIMINGCHECK} $line]} { set in_check 1; continue }
    if {$in_check} {
        if {[regexp {^\s*\)\s*$} $line]} { set in_check 0 }
        continue
    }

    if {[regexp {^(\s*)\(IOPATH\s+(\S+)\s+(\S+)\s+(.*)\)\s*$} $line -> indent from to values]} {
        if {[regexp {\(0\.0+:0\.0+:0\.0+\)|\(\)} $values] || [llength [regexp -all -inline {\([^)]*\)} $values]] < 2} {
            lassign [arc_delays $instance $from $to] rise fall
            if {($rise eq "" || $rise == 0) && ($fall eq "" || $fall == 0)} {
                puts stderr "logic_sdf.tcl: no delay for $instance $from -> $to"
                exit 1
            }
            set line "${indent}(IOPATH $from $to [triple $rise] [triple $fall])"
            incr filled
        }
    }
    lappend output $line
}

set text [join $output \n]

# The top cell's delay block is left empty without interconnect
regsub {\(CELL\s*\(CELLTYPE "mdac_logic"\)\s*\(INSTANCE\)\s*\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)\s*} $text {} text

# Icarus reads only full triples in the header as well
regsub -all {([-0-9.]+)::([-0-9.]+)} $text {\1:\1:\2} text

set channel [open $::env(LOGIC_SDF) w]
puts $channel $text
close $channel
file delete $raw_path
puts "logic_sdf.tcl: [regexp -all {\(IOPATH} $text] arcs, $filled filled from report_dcalc"
