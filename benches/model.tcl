#!/usr/bin/env tclsh
# ==========================================================================
# model.tcl        block runs, transistor conversions and the stage model
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] model_figures.tcl]

proc fail {message} {
    puts stderr "model.tcl: $message"
    if {[info exists ::stage_run]} { catch {exec kill {*}[pid $::stage_run]} }
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SPICE_USERINIT_DIR PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set root    [pwd]
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd     $env(SIGNOFF_VDD)
foreach path [list $header $netlist [file join $env(SPICE_USERINIT_DIR) .spiceinit]] {
    if {![file readable $path]} { fail "cannot read $path" }
}

# Every tool runs in the run folder, so nothing lands in the project
cd $dir

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

# Stage run: residues from -0.5 to +0.5 V in every code, signs alternating
set stage_inputs {0.05 -0.5 0.5 -0.025 0.45 -0.425 0.375 -0.35}

# Array run: the codes that the comparator stand-ins give, at other inputs
set array_inputs {0.45 -0.1 -0.45 0.1}
set array_codes  {1 0 -1 0}

# Converter: coherent sine near full scale
set sine_points    1024
set sine_cycles    101
set sine_amplitude 0.49

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc read_text {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One subcircuit of a SPICE file, with its continuation lines
proc subcircuit {path name} {
    set lines {}
    set inside 0
    foreach line [split [read_text $path] "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} { set inside 1 }
        if {$inside} { lappend lines $line }
        if {$inside && [regexp -nocase {^\.ends} $line]} { return [join $lines "\n"] }
    }
    fail "no subcircuit $name in $path"
}

# A deck: title line of the body, the corner's header and cells, the body
proc compose {name body} {
    global dir header netlist
    set lines [split $body "\n"]
    set text "[lindex $lines 0]\n"
    append text ".include $header\n.include $netlist\n.include [file join $dir kit_cells.spice]\n"
    append text [join [lrange $lines 1 end] "\n"]
    if {![regexp -line {^\.end\s*$} $text]} { append text "\n.end\n" }
    write_text [file join $dir $name.sp] $text
}

# Run a deck. Any ngspice error or failed measure that the script reads
# voids the run.
proc spice {name} {
    return [spice_finish $name [spice_start $name]]
}

proc spice_start {name} {
    global dir
    # Opened for writing, since its output goes to the log: close waits for
    # the run and returns its exit status.
    return [open "|ngspice -b [file join $dir $name.sp] >& [file join $dir $name.log]" w]
}

proc spice_finish {name channel} {
    global dir
    set log [file join $dir $name.log]
    set status [catch {close $channel} message]
    set text [read_text $log]
    if {$status} { fail "ngspice failed on $name.sp, see $log" }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|\merror:|timestep too small|singular matrix|no such vector|simulation interrupted|aborted|\mmeas\w*\M.*(\mfail|out of interval)} $line]} {
            fail "$name.sp: $line"
        }
    }
    return $text
}

# Last "name = number" of a log
proc figure {text name} {
    set value ""
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> found]} { set value $found }
    }
    if {![string is double -strict $value]} { fail "figure $name is missing or garbled" }
    return $value
}

# PWL of held differential inputs about 0.9 V, one value a period from the
# first counted conversion at 100 ns, changed after each sample
proc held_pwl {name node values sign} {
    set text "$name $node 0 pwl(0 0.9"
    set t 73.0
    set previous 0.9
    foreach value $values {
        set level [expr {0.9 + $sign * $value / 2.0}]
        append text "\n+ [format %.1fn $t] [format %.6f $previous] [format %.1fn [expr {$t + 0.5}]] [format %.6f $level]"
        set previous $level
        set t [expr {$t + 50.0}]
    }
    return "$text )"
}

# --------------------------------------------------------------------------
# Kit cells that the fixture loads its outputs with
# --------------------------------------------------------------------------

set kit_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
write_text [file join $dir kit_cells.spice] "* generated by benches/model.tcl from the kit's sky130_fd_sc_hd.spice\n[subcircuit $kit_file sky130_fd_sc_hd__inv_1]\n"

# --------------------------------------------------------------------------
# Transistor stage run, 8 conversions
# --------------------------------------------------------------------------

set body "whole stage, 8 conversions at 20 MS/s for the model agreement\n"
append body ".csparam nconv=[llength $stage_inputs]\n\n"
append body "[held_pwl vinp_src vinp_s $stage_inputs 1]\n[held_pwl vinn_src vinn_s $stage_inputs -1]\n"
append body "rinp vinp_s vinp 100\nrinn vinn_s vinn 100\n\n"
append body ".include [file join $root spice mdac_stage.spice]\n"
append body ".include [file join $root benches stage_fixture.sp]\n\n"
append body ".tran 0.1n [expr {100 + 50 * [llength $stage_inputs] + 5}]n\n\n"
append body ".include [file join $root benches conversions.sp]\n"
compose stage $body

# It runs beside the block runs below, which together take about as long.
set stage_run [spice_start stage]

# --------------------------------------------------------------------------
# Capacitor ratio from the array in the netlist
# --------------------------------------------------------------------------

# cap_mim_m3_1 is taken as 2 fF/um2 on w and l each grown by 0.15 um
set array [subcircuit $netlist mdac_array]
foreach cap {XCSP XCFP XCSN XCFN} {
    if {![regexp -nocase -line "^$cap\\s.*\\sW=(\\S+)\\s+L=(\\S+)" $array -> w l]} { fail "no $cap in the array" }
    set area($cap) [expr {($w + 0.15) * ($l + 0.15)}]
}
set cs_cf [expr {($area(XCSP) / $area(XCFP) + $area(XCSN) / $area(XCFN)) / 2.0}]

# --------------------------------------------------------------------------
# OTA gain against output voltage
# --------------------------------------------------------------------------

compose ota [read_text [file join $root benches model_ota.sp]]
set text [spice ota]

# Each wider sweep adds only the points beyond the reach of the finer ones,
# because its coarser steps blur the gain where it is high.
set gain_table {}
set reach_lo 0.0
set reach_hi 0.0
foreach line [split $text "\n"] {
    if {![regexp {^gain_attempt\s+(\S+)\s*$} $line -> width]} continue
    set points {}
    foreach side {pos neg} {
        set rows [lrange [split [string trim [read_text [file join $dir gain_${width}_$side]]] "\n"] 1 end-1]
        if {[llength $rows] < 10} { fail "ota.sp: gain_${width}_$side has [llength $rows] points" }
        foreach row $rows {
            set words [regexp -all -inline {\S+} $row]
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 3]]} {
                fail "ota.sp: garbled line in gain_${width}_$side: $row"
            }
            lappend points [list [lindex $words 1] [lindex $words 3]]
        }
    }
    set lo $reach_lo
    set hi $reach_hi
    foreach point $points {
        lassign $point vod gain
        if {abs($vod) > 0.7} continue
        if {$vod < $reach_lo || $vod > $reach_hi || ($reach_lo == 0.0 && $reach_hi == 0.0)} {
            lappend gain_table $point
            if {$vod < $lo} { set lo $vod }
            if {$vod > $hi} { set hi $vod }
        }
    }
    set reach_lo $lo
    set reach_hi $hi
}
set gain_table [lsort -real -index 0 -unique $gain_table]
if {[llength $gain_table] < 10} { fail "ota.sp: only [llength $gain_table] gain points" }
if {[lindex $gain_table 0 0] > -0.5 || [lindex $gain_table end 0] < 0.5} {
    fail "ota.sp: gain points span [lindex $gain_table 0 0] to [lindex $gain_table end 0] V, short of +-0.5 V"
}
set gain_min 1e30
foreach point $gain_table {
    if {abs([lindex $point 0]) <= 0.5 && [lindex $point 1] < $gain_min} { set gain_min [lindex $point 1] }
}

# --------------------------------------------------------------------------
# Noise, slew and settling of the amplify phase
# --------------------------------------------------------------------------

compose amp [read_text [file join $root benches model_amp.sp]]
set text [spice amp]
set cap_ff         [figure $text cap_ff]
set input_noise_uv [figure $text input_noise_uv]
set slew           [figure $text slew_v_per_ns]
set beta_gbw_mhz   [figure $text beta_gbw_mhz]
set step_mv        [figure $text step_mv]
if {$step_mv < 8 || $step_mv > 12} { fail "amp.sp: settling step is $step_mv mV, not about 10" }

# The summing node carries the ota's gate capacitance (58 fF in the
# schematic operating point) and about 12 fF of switches and wiring.
set beta [expr {$cap_ff / ((1.0 + $cs_cf) * $cap_ff + 70.0)}]

# --------------------------------------------------------------------------
# Comparator thresholds and decision time
# --------------------------------------------------------------------------

compose comparator [read_text [file join $root benches comparator.sp]]
set text [spice comparator]
set offset_hi   [expr {[figure $text threshold_error_high_mv] / 1000.0}]
set offset_lo   [expr {[figure $text threshold_error_low_mv] / 1000.0}]
set decision_ns [figure $text decision_ns]

# The bench gives the decision time at 2 mV. The regeneration constant is
# the nominal one, and t0 is set so that the law meets the bench there.
set comp_tau_ns 0.05
set comp_v1_v   0.1
set comp_t0_ns  [expr {$decision_ns - $comp_tau_ns * log($comp_v1_v / 0.002)}]
if {$comp_t0_ns <= 0} { fail "comparator: decision time $decision_ns ns is below the regeneration law" }

# --------------------------------------------------------------------------
# Array run: injection, next-stage kick and the reference at the pins
# --------------------------------------------------------------------------

# The stage without its sub-ADC: the comparators are replaced by stand-ins
# that give the listed codes, so the array, ota, cmfb, bias, logic, wire
# loads and next stage are those of spice/mdac_stage.spice.
set stage_text [read_text [file join $root spice mdac_stage.spice]]
set stage_lines {}
set dropped 0
foreach line [split $stage_text "\n"] {
    if {[regexp {^x(ladder|comp_hi|comp_lo)\s|^cw_(comp_inp|comp_inn|ladder_thi|ladder_tlo)\s} $line]} {
        incr dropped
        continue
    }
    lappend stage_lines $line
}
set stage_text [join $stage_lines "\n"]
set count [regsub {\.subckt mdac_stage ([^\n]*)} $stage_text {.subckt mdac_array_stage \1 q_hi done_hi q_lo done_lo} stage_text]
if {$count != 1 || $dropped != 7} { fail "spice/mdac_stage.spice no longer has the expected sub-ADC lines" }
regsub {\.ends mdac_stage} $stage_text {.ends mdac_array_stage} stage_text

set fixture [read_text [file join $root benches stage_fixture.sp]]
set count [regsub -line {^(xdut .*) mdac_stage$} $fixture {\1 q_hi done_hi q_lo done_lo mdac_array_stage} fixture]
if {$count != 1} { fail "benches/stage_fixture.sp no longer has the expected stage line" }

# Stand-ins: done 0.6 ns after the top plates let go, q 0.1 ns later,
# done cleared as the next phase 1 starts, like the comparators.
set periods [expr {[llength $array_codes] + 2}]
set done_pwl "0 0"
for {set k 0} {$k < $periods} {incr k} {
    set t [expr {$k * 50.0}]
    append done_pwl " [expr {$t + 22.8}]n 0 [expr {$t + 22.9}]n {vdd} [expr {$t + 50.3}]n {vdd} [expr {$t + 50.4}]n 0"
}
set q_hi_pwl "0 0"
set q_lo_pwl "0 0"
set hi_level 0
set lo_level 0
set k 0
foreach code $array_codes {
    set t [expr {($k + 2) * 50.0 + 22.9}]
    incr k
    set hi [expr {$code == 1 ? "{vdd}" : 0}]
    set lo [expr {$code == -1 ? "{vdd}" : 0}]
    append q_hi_pwl " ${t}n $hi_level [expr {$t + 0.1}]n $hi"
    append q_lo_pwl " ${t}n $lo_level [expr {$t + 0.1}]n $lo"
    set hi_level $hi
    set lo_level $lo
}

set body "stage without its sub-ADC, comparator stand-ins, for the model\n"
append body "$stage_text\n\n.csparam nconv=[llength $array_inputs]\n\n"
append body "[held_pwl vinp_src vinp_s $array_inputs 1]\n[held_pwl vinn_src vinn_s $array_inputs -1]\n"
append body "rinp vinp_s vinp 100\nrinn vinn_s vinn 100\n\n"
foreach name {done_hi done_lo} { append body "v${name}_src ${name}_s 0 pwl($done_pwl)\nr${name} ${name}_s $name 50\n" }
append body "vq_hi_src q_hi_s 0 pwl($q_hi_pwl)\nrq_hi q_hi_s q_hi 50\n"
append body "vq_lo_src q_lo_s 0 pwl($q_lo_pwl)\nrq_lo q_lo_s q_lo 50\n\n"
append body "$fixture\n\n.tran 0.1n [expr {100 + 50 * [llength $array_inputs] + 5}]n\n\n"
append body ".include [file join $root benches conversions.sp]\n\n"
append body ".control\nlet k = 0\nwhile k < nconv\n  let tr = 100n + k * 50n + 48.8n\n"
append body "  let vref_diff = v(vrefp) - v(vrefn)\n  meas tran vref_pins find vref_diff at=\$&tr\n  echo \"vref_pins \$&k \$&vref_pins\"\n  let k = k + 1\nend\n.endc\n"
compose array $body
set text [spice array]
write_text [file join $dir array_conversions.log] [join [lsearch -all -inline -regexp [split $text "\n"] {^\s*conv\s}] "\n"]
if {[catch {model_figures::read_conversions [file join $dir array_conversions.log] $vdd} array_run]} { fail "array run: $array_run" }
if {[llength $array_run] != [llength $array_inputs]} { fail "array run gave [llength $array_run] conversions" }
foreach conversion $array_run code $array_codes {
    if {[lindex $conversion 2] != $code} { fail "array run: code [lindex $conversion 2] where the stand-ins gave $code" }
}

set vref_sum 0.0
set vref_count 0
foreach line [split $text "\n"] {
    if {[regexp {^vref_pins\s+(\d+)\s+(\S+)\s*$} $line -> k value]} {
        if {![string is double -strict $value]} { fail "array run: garbled line: $line" }
        if {[lindex $array_codes $k] != 0} {
            set vref_sum [expr {$vref_sum + $value}]
            incr vref_count
        }
    }
}
if {$vref_count != [llength [lsearch -all -not $array_codes 0]]} { fail "array run: reference at the pins is missing" }
set vref [expr {$vref_sum / $vref_count}]

# --------------------------------------------------------------------------
# Model runs
# --------------------------------------------------------------------------

set vvp [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root model mdac_stage.sv] [file join $root model model_bench.sv]} message]} {
    fail "iverilog: $message"
}

proc write_parameters {path} {
    global cs_cf beta beta_gbw_mhz slew vref offset_hi offset_lo comp_t0_ns comp_tau_ns comp_v1_v
    global injection input_noise_uv gain_table env
    set text "# generated by benches/model.tcl from the block runs at $env(SIGNOFF_CORNER)\n"
    foreach {name value} [list cs_cf $cs_cf beta $beta beta_gbw_mhz $beta_gbw_mhz slew_v_per_ns $slew \
            vref $vref offset_hi $offset_hi offset_lo $offset_lo comp_t0_ns $comp_t0_ns \
            comp_tau_ns $comp_tau_ns comp_v1_v $comp_v1_v comp_q_ns 0.03 \
            inj_c0_v [lindex $injection 0] inj_c1 [lindex $injection 1] inj_c2_per_v [lindex $injection 2] \
            noise_uv $input_noise_uv noise_seed 1] {
        append text [format "%-14s %.10g\n" $name $value]
    }
    foreach point $gain_table { append text [format "gain %.6f %.6g\n" {*}$point] }
    write_text $path $text
}

proc run_model {name arguments} {
    global dir vvp
    set log [file join $dir $name.log]
    if {[catch {exec vvp -n $vvp {*}$arguments >& $log}]} { fail "model run $name failed, see $log" }
    foreach line [split [read_text $log] "\n"] {
        if {[regexp -nocase {error|fatal|warning} $line]} { fail "model run $name: $line" }
    }
    return $log
}

proc model_conversions {name inputs noise} {
    global dir vdd input_noise_uv
    set input_file [file join $dir $name.inputs]
    write_text $input_file "[join $inputs "\n"]\n"
    set saved $input_noise_uv
    if {!$noise} { set input_noise_uv 0.0 }
    write_parameters [file join $dir $name.params]
    set input_noise_uv $saved
    set log [run_model $name [list +mdac_params=[file join $dir $name.params] +inputs=$input_file +vdd=$vdd]]
    if {[catch {model_figures::read_conversions $log $vdd} conversions]} { fail "model run $name: $conversions" }
    if {[llength $conversions] != [llength $inputs]} { fail "model run $name gave [llength $conversions] conversions" }
    return $conversions
}

# Injection and kick are what the array run holds beyond the model's gain
# and settling: c0 + c1 v + c2 v^2 in the residue v, least squares.
set injection {0.0 0.0 0.0}
set calibration [model_conversions model_array $array_inputs 0]
set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
set vector {0.0 0.0 0.0}
foreach measured $array_run predicted $calibration {
    set v [lindex $predicted 1]
    set residual [expr {[lindex $measured 1] - $v}]
    set basis [list 1.0 $v [expr {$v * $v}]]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
        }
        lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $residual}]
    }
}
set injection [solve3 $matrix $vector]
if {$injection eq ""} { fail "array run: injection fit is singular" }

# --------------------------------------------------------------------------
# Transistor stage run, 8 conversions, read back after the model's own runs
# --------------------------------------------------------------------------

set text [spice_finish stage $stage_run]
write_text [file join $dir stage_conversions.log] [join [lsearch -all -inline -regexp [split $text "\n"] {^\s*conv\s}] "\n"]
if {[catch {model_figures::read_conversions [file join $dir stage_conversions.log] $vdd} transistors]} { fail "stage run: $transistors" }
if {[llength $transistors] != [llength $stage_inputs]} { fail "stage run gave [llength $transistors] conversions" }

# --------------------------------------------------------------------------
# Model on the same inputs
# --------------------------------------------------------------------------

set model [model_conversions model_stage $stage_inputs 0]
if {[catch {model_figures::agreement_pct $model $transistors} agreement]} { fail "agreement: $agreement" }
set model_error [model_figures::residue_error_pct $model]
set transistor_error [model_figures::residue_error_pct $transistors]

# --------------------------------------------------------------------------
# Converter model
# --------------------------------------------------------------------------

write_parameters [file join $dir converter.params]
set log [run_model converter [list +mdac_params=[file join $dir converter.params] \
    +points=$sine_points +cycles=$sine_cycles +amplitude=$sine_amplitude]]
if {[catch {model_figures::read_samples $log} samples]} { fail "converter: $samples" }
if {[llength $samples] != $sine_points} { fail "converter gave [llength $samples] samples" }
if {[catch {model_figures::sndr $samples $sine_cycles 512.0} result]} { fail "converter: $result" }
lassign $result sndr spectrum
set text "# generated by benches/model.tcl: converter model spectrum at $env(SIGNOFF_CORNER)\n"
append text "# bin dBFS, $sine_points points, sine in bin $sine_cycles at 20 MS/s\n"
foreach point $spectrum { append text [format "%d %.3f\n" {*}$point] }
write_text [file join $dir spectrum.txt] $text

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

puts "cs_cf = [format %.6f $cs_cf]"
puts "beta = [format %.4f $beta]"
puts "gain_min_db = [format %.2f [expr {20.0 * log10($gain_min)}]]"
puts "beta_gbw_mhz = [format %.2f $beta_gbw_mhz]"
puts "slew_v_per_ns = [format %.4f $slew]"
puts "vref_pins_v = [format %.6f $vref]"
puts "offset_high_mv = [format %.3f [expr {$offset_hi * 1000.0}]]"
puts "offset_low_mv = [format %.3f [expr {$offset_lo * 1000.0}]]"
puts "injection_c0_mv = [format %.4f [expr {[lindex $injection 0] * 1000.0}]]"
puts "injection_c1_pct = [format %.4f [expr {[lindex $injection 1] * 100.0}]]"
puts "injection_c2 = [format %.5f [lindex $injection 2]]"
puts "input_noise_uv = [format %.2f $input_noise_uv]"
puts "stage_residue_error_pct = [format %.6f $transistor_error]"
puts "residue_error_pct = [format %.6f $model_error]"
puts "agreement_pct = [format %.6f $agreement]"
puts "sndr_db = [format %.3f $sndr]"
