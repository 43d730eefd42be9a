#!/usr/bin/env tclsh
# ==========================================================================
# datasheet.tcl        datasheet table, README table and plots
# ==========================================================================

package require csv
package require json

set root  [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build signoff]
set work  [file join $root build datasheet]
set doc   [file join $root doc]

proc fail {message} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The run's name goes under every table. Without one, the commit of the
# checkout is named, which is right only when the run was made on it.
if {[llength $argv] > 1} { fail "usage: datasheet.tcl ?run-name?" }
if {[llength $argv] == 1} {
    set run [lindex $argv 0]
} else {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { fail "no run name and no commit" }
    set run "signoff run on commit $commit"
}

# --------------------------------------------------------------------------
# Rows of the configurations
# --------------------------------------------------------------------------

# Reads the [[spec]] tables of a signoff configuration, one dict a row.
proc spec_rows {path} {
    set rows {}
    set row {}
    foreach line [split [read_file $path] "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $row]} { lappend rows $row }
            set row {}
            if {$line eq {[[spec]]}} { set row [dict create table spec] }
            continue
        }
        if {![dict size $row] || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {[regexp {^"(.*)"$} $value -> text]} { set value $text }
        if {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [regsub -all {[",]} $items " "]
        }
        dict set row $key $value
    }
    if {[dict size $row]} { lappend rows $row }
    return $rows
}

proc read_values {path netlist_key} {
    set values {}
    set channel [open $path]
    gets $channel header
    if {$header ne "row,where,value,unit,netlist"} { fail "unexpected header in $path" }
    while {[gets $channel line] >= 0} {
        if {$line eq ""} continue
        lassign [csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} { fail "value '$value' of $row in $path" }
        dict lappend values $netlist_key/$row [list $where $value]
    }
    close $channel
    return $values
}

set mdac_csv [file join $build mdac spec values.csv]
set ota_csv  [file join $build ota spec values.csv]
foreach path [list $mdac_csv $ota_csv] {
    if {![file exists $path]} { fail "missing $path: run signoff on each configuration first" }
}
set values [dict merge [read_values $mdac_csv mdac] [read_values $ota_csv ota]]

set report [json::json2dict [read_file [file join $build mdac report.json]]]
set verdict [dict get $report verdict]
set ota_report [json::json2dict [read_file [file join $build ota report.json]]]
set ota_verdict [dict get $ota_report verdict]

set pending {}
foreach line [split [read_file [file join $root signoff pending]] "\n"] {
    if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} { dict set pending $key $reason }
}

# Where each bench's figures come from
set sources {
    stage      "schematic, extracted ota"
    gain       "schematic, extracted ota"
    threshold  "schematic, extracted ota"
    ota        "schematic, extracted ota"
    ota_slow   "schematic, extracted ota, slow mode"
    ota_slow_levels "schematic, extracted ota, slow mode, operating point"
    noise      "schematic, extracted ota, estimate from .noise"
    noise_slow "schematic, extracted ota, slow mode, estimate from .noise"
    routed     "schematic, extracted ota, routed logic"
    comparator "schematic"
    phases     "schematic, mapped logic"
    bias       "schematic"
    bias_slow  "schematic, slow mode"
    vcmi       "schematic"
    vcmi_slow  "schematic, slow mode"
    top_switch "schematic top_switch with the bias cell and mapped logic, no amplifier"
    model      "model, parameters from the schematic and extracted ota"
    logic      "model and mapped logic in Icarus"
    flow       "routed logic, OpenROAD"
}

set rows {}
foreach row [spec_rows [file join $root signoff mdac.limits.toml]] {
    lappend rows [dict merge $row {config mdac own 0}]
}
foreach row [spec_rows [file join $root signoff mdac.toml]] {
    lappend rows [dict merge $row {config mdac own 1}]
}
foreach row [spec_rows [file join $root signoff ota.limits.toml]] {
    lappend rows [dict merge $row {config ota own 0 extracted 1}]
}

# --------------------------------------------------------------------------
# Formatting
# --------------------------------------------------------------------------

proc number {value} {
    if {$value == round($value) && abs($value) < 1e5} { return [format %.0f $value] }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set digits [expr {max(0, 3 - $magnitude)}]
    return [format %.${digits}f $value]
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set min [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$min ne "" && $max ne ""} { return "$min to $max$unit" }
    if {$min ne ""} { return "$min$unit or more" }
    if {$max ne "" && $max == 0} { return "0" }
    if {$max ne ""} { return "$max$unit or less" }
    return "reported only"
}

proc meets {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} { return 0 }
    if {[dict exists $row max] && $value > [dict get $row max]} { return 0 }
    return 1
}

# One cell a corner. A 30-sample row gives its band at tt.
proc corner_cells {row entries} {
    set cells {tt "" ss "" ff ""}
    set band {}
    foreach entry $entries {
        lassign $entry where value
        if {[string match "*sigma of*" $where] || [string match "*mean of*" $where]} {
            lappend band $value
            continue
        }
        if {[string match "the bounding box*" $where]} {
            dict set cells tt [number $value]
            continue
        }
        set corner [lindex [split $where " "] 0]
        if {[dict exists $cells $corner]} { dict set cells $corner [number $value] }
    }
    if {[llength $band]} {
        set band [lsort -real $band]
        dict set cells tt "[number [lindex $band 0]] to [number [lindex $band end]]"
    }
    return $cells
}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

set table {}
set notes {}
foreach row $rows {
    set name [dict get $row name]
    set figure [dict get $row figure]
    set bench [lindex [split $figure .] 0]
    set key [dict get $row config]/$name
    set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
    if {[dict get $row config] eq "ota"} {
        set source "extracted ota alone"
        set label "$name (drawn ota)"
    } else {
        if {![dict exists $sources $bench]} { fail "no source named for the bench of $name" }
        set source [dict get $sources $bench]
        if {[string match *area_um2 $figure]} {
            set bench layout
            set source "drawn ota, bounding box"
        }
        set label [expr {[dict get $row own] ? "$name (project)" : $name}]
    }
    if {[dict exists $row samples]} { append bench ", [dict get $row samples] samples" }

    if {[dict exists $values $key]} {
        set entries [dict get $values $key]
        set cells [corner_cells $row $entries]
        set met 1
        foreach entry $entries {
            if {![meets $row [lindex $entry 1]]} { set met 0 }
        }
        if {$stretch} {
            set status [expr {[dict exists $row min] || [dict exists $row max] ? ($met ? "stretch, met" : "stretch, unmet") : "reported"}]
        } else {
            set status [expr {$met ? "met" : "unmet"}]
        }
    } else {
        set cells {tt "" ss "" ff ""}
        set status "not run"
    }
    set pending_key [dict get $row config]:spec:$name
    if {[dict exists $pending $pending_key]} {
        lappend notes [list $label [dict get $pending $pending_key]]
        append status ", pending"
    } elseif {$status eq "not run"} {
        fail "$key has no figure and no pending row"
    }
    lappend table [list $label [limit_text $row] [dict get $cells tt] [dict get $cells ss] [dict get $cells ff] $bench $source $status]
}

proc rst_table {header body} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach line $body {
        set index 0
        foreach cell $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    set lines [list $rule]
    foreach line [concat [list $header] [list {}] $body] {
        if {$line eq {}} { lappend lines $rule; continue }
        set cells {}
        foreach cell $line width $widths { lappend cells [format %-*s $width $cell] }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines "\n"]
}

set header {Row Limit tt ss ff Bench Source Status}
set body [lmap line $table { lmap cell $line { expr {$cell eq "" ? ".." : $cell} } }]

set text ".. Generated by scripts/datasheet.tcl (make datasheet) from the spec/values.csv\n"
append text ".. files of signoff/mdac.toml and signoff/ota.toml. Do not edit by hand.\n\n"
append text "The figures below come from the $run. It ended SIGNOFF $verdict for the stage\n"
append text "and SIGNOFF $ota_verdict for the drawn ota alone. A blank cell (..) is a corner at\n"
append text "which the row is not run.\n\n"
append text [rst_table $header $body]
append text "\n"
if {[llength $notes]} {
    append text "\nEvery row that is unmet or not run is open in signoff/pending, with this reason:\n\n"
    foreach note $notes {
        lassign $note label reason
        append text "- $label: $reason\n"
    }
}
file mkdir $work
write_file [file join $doc datasheet_table.rst] $text

# README: the same rows as a Markdown table between its two markers
set readme_path [file join $root README.md]
set readme [read_file $readme_path]
set begin "<!-- table: generated by scripts/datasheet.tcl (make datasheet) -->"
set end "<!-- end of table -->"
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} { fail "README.md has no table markers" }
set markdown "$begin\n\nFigures from the $run (SIGNOFF $verdict for the stage, SIGNOFF $ota_verdict for the drawn ota).\n\n"
append markdown "| [join $header { | }] |\n|[string repeat {---|} [llength $header]]\n"
foreach line $table { append markdown "| [join $line { | }] |\n" }
append markdown "\n"
set readme [string replace $readme $first [expr {$last - 1}] $markdown]
write_file $readme_path $readme

# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------

proc run_folder {args} {
    set path [file join $::build mdac spec {*}$args]
    if {![file isdirectory $path]} { fail "missing run folder $path" }
    return $path
}

proc need_file {path} {
    if {![file exists $path] || [file size $path] == 0} { fail "missing $path" }
    return $path
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} { fail "gnuplot: $message" }
}

# --------------------------------------------------------------------------
# Both modes
# --------------------------------------------------------------------------

# A row's figures at tt, ss and ff as "a / b / c unit", or at tt alone
proc mode_cells {row unit {digits 1}} {
    set key mdac/$row
    if {![dict exists $::values $key]} { fail "no figure of $row in the run" }
    set cells {}
    foreach corner {tt ss ff} {
        foreach entry [dict get $::values $key] {
            lassign $entry where value
            if {[lindex [split $where " "] 0] eq $corner} { lappend cells [format %.${digits}f $value] }
        }
    }
    if {![llength $cells]} { fail "no corner figure of $row" }
    set text [string trim "[join $cells { / }] $unit"]
    if {[llength $cells] == 1} { append text " at tt" }
    return $text
}

# A value that a bench prints, at tt, ss and ff
proc printed_cells {bench name scale unit {digits 1}} {
    set cells {}
    foreach corner {tt ss ff} {
        set log [need_file [file join [run_folder $bench $corner] run.log]]
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" [read_file $log] -> value] || ![string is double -strict $value]} {
            fail "no $name in $log"
        }
        lappend cells [format %.${digits}f [expr {$value * $scale}]]
    }
    return [string trim "[join $cells { / }] $unit"]
}

set modes [list \
    [list "beta x GBW" [mode_cells beta_gbw MHz] [printed_cells ota_slow slow_beta_gbw_khz 1e-3 MHz 2]] \
    [list "dc gain over +-0.25 V a side" [mode_cells dc_gain dB] [mode_cells slow_dc_gain dB]] \
    [list "phase margin" [mode_cells phase_margin deg] [mode_cells slow_phase_margin deg]] \
    [list "worse booster's margin" [mode_cells boost_phase_margin deg] [mode_cells slow_boost_phase_margin deg]] \
    [list "slower booster over beta x GBW" [mode_cells booster_speed "" 2] ".."] \
    [list "smallest drain-source margin beyond 0.1 V" ".." [mode_cells slow_headroom V 4]] \
    [list "input pair gm/Id" ".." [mode_cells slow_gm_id /V]] \
    [list "power" [mode_cells power mW 2] [mode_cells slow_core_power uW]] \
    [list "input-referred noise at 85 C" [mode_cells noise "uV rms" 0] [mode_cells slow_noise "uV rms" 0]] \
]
set bias [list \
    [list "reference current ib_ota" [printed_cells ota_slow_levels ib_ota_na 1 nA]] \
    [list "ib_ota over the resistor branch" [mode_cells slow_bias_ratio "" 3]] \
    [list "start-up sink over pull-up" [mode_cells slow_sink_ratio "" 1]] \
    [list "start-up, worse of step and ramp" [mode_cells slow_startup us]] \
    [list "vcmi" [printed_cells ota_slow_levels vcmi_v 1 V 3]] \
    [list "vcmi buffer phase margin" [mode_cells slow_vcmi_phase_margin deg]] \
]

set text ".. Generated by scripts/datasheet.tcl (make datasheet) from the run folders\n"
append text ".. of signoff/mdac.toml. Do not edit by hand.\n\n"
append text "The table below gives the amplifier's figures in both modes at tt, ss and\n"
append text "ff, from the ota, ota_slow, ota_slow_levels, noise, noise_slow and stage\n"
append text "benches of the $run (schematic blocks, extracted ota). Power is the stage's\n"
append text "in the fast mode and the bias cell's and amplifier's in the slow mode.\n\n"
append text [rst_table {Figure "Fast mode, tt / ss / ff" "Slow mode, tt / ss / ff"} $modes]
append text "\n\nThe bias cell's slow mode is given in the table below, from the bias_slow,\n"
append text "vcmi_slow and ota_slow_levels benches of the same run (schematic bias cell).\n\n"
append text [rst_table {Figure "tt / ss / ff"} $bias]
append text "\n"
write_file [file join $doc datasheet_modes.rst] $text

set terminal "set terminal pngcairo size 800,500 font 'sans,10'"

# Residue error against the input at tt, ss and ff, from the conversions
# of the stage runs, offset removed as the residue_error row takes it
proc residue_error_file {corner vdd} {
    set log [need_file [file join [run_folder stage $corner] run.log]]
    set points {}
    foreach line [split [read_file $log] "\n"] {
        if {![regexp {^\s*conv\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7} { fail "garbled line in $log: $line" }
        lassign $words tag index vin vres d1 d0
        set code [expr {$d1 > $vdd / 2.0 ? 1 : ($d0 > $vdd / 2.0 ? 0 : -1)}]
        lappend points [list $vin [expr {$vres - (2.0 * $vin - $code * 0.5)}]]
    }
    if {![llength $points]} { fail "no conversion in $log" }
    set offset [expr {[tcl::mathop::+ {*}[lmap point $points { lindex $point 1 }]] / [llength $points]}]
    set path [file join $::work residue_error_$corner.txt]
    set channel [open $path w]
    foreach point [lsort -real -index 0 $points] {
        lassign $point vin error
        puts $channel [format "%.6f %.6f" $vin [expr {($error - $offset) * 100.0}]]
    }
    close $channel
    return $path
}

lassign [lmap {corner vdd} {tt 1.8 ss 1.71 ff 1.89} { residue_error_file $corner $vdd }] error_tt error_ss error_ff
gnuplot "$terminal
set output '[file join $doc residue_error.png]'
set xlabel 'differential input (V)'
set ylabel 'residue error (% of span)'
set grid
set key top left
set xrange \[-0.5:0.5\]
set yrange \[-0.25:0.25\]
set arrow from -0.5,0.2 to 0.5,0.2 nohead lc rgb '#aa0000' dt 2
set arrow from -0.5,-0.2 to 0.5,-0.2 nohead lc rgb '#aa0000' dt 2
plot '$error_tt' using 1:2 with linespoints pt 7 ps 0.7 lw 1 title 'tt', \\
     '$error_ss' using 1:2 with linespoints pt 5 ps 0.7 lw 1 title 'ss', \\
     '$error_ff' using 1:2 with linespoints pt 9 ps 0.7 lw 1 title 'ff'
"

# Loop gain and phase of the ota at the three corners
set loop_files {}
foreach corner {tt ss ff} {
    lappend loop_files [need_file [file join [run_folder ota $corner] loop_gain.txt]]
}
lassign $loop_files loop_tt loop_ss loop_ff
gnuplot "$terminal
set output '[file join $doc loop_gain.png]'
set multiplot layout 2,1
set logscale x
set format x '10^{%L}'
set grid
set ylabel 'loop gain (dB)'
set yrange \[-40:100\]
unset xlabel
plot '$loop_tt' using 1:2 with lines lw 2 title 'tt', \\
     '$loop_ss' using 1:2 with lines lw 2 title 'ss', \\
     '$loop_ff' using 1:2 with lines lw 2 title 'ff'
set ylabel 'loop phase (deg)'
set xlabel 'frequency (Hz)'
set yrange \[-200:0\]
plot '$loop_tt' using 1:4 with lines lw 2 title 'tt', \\
     '$loop_ss' using 1:4 with lines lw 2 title 'ss', \\
     '$loop_ff' using 1:4 with lines lw 2 title 'ff'
unset multiplot
"

# Input-referred noise density at 85 C
set noise_files {}
foreach corner {tt ss ff} {
    lappend noise_files [need_file [file join [run_folder noise ${corner}_temp_85] noise_density.txt]]
}
lassign $noise_files noise_tt noise_ss noise_ff
gnuplot "$terminal
set output '[file join $doc noise_density.png]'
set logscale xy
set format x '10^{%L}'
set grid
set xlabel 'frequency (Hz)'
set ylabel 'input-referred density (nV/sqrt(Hz))'
plot '$noise_tt' using 1:2 with lines lw 2 title 'tt, 85 C', \\
     '$noise_ss' using 1:2 with lines lw 2 title 'ss, 85 C', \\
     '$noise_ff' using 1:2 with lines lw 2 title 'ff, 85 C'
"

# Converter model's output spectrum at tt
set spectrum [need_file [file join [run_folder model tt] spectrum.txt]]
set sndr ""
foreach entry [dict get $values mdac/converter_sndr] {
    if {[lindex $entry 0] eq "tt"} { set sndr [number [lindex $entry 1]] }
}
if {$sndr eq ""} { fail "no converter_sndr at tt" }
gnuplot "$terminal
set title 'converter model at tt, 1024 points, SNDR $sndr dB'
set output '[file join $doc converter_spectrum.png]'
set grid
set xlabel 'frequency (bin)'
set ylabel 'power (dBFS)'
set yrange \[-140:5\]
plot '$spectrum' using 1:2 with lines lw 1 lc rgb '#0055aa' notitle
"

puts "datasheet.tcl: wrote doc/datasheet_table.rst, the README table and four plots from the $run"
