# ==========================================================================
# model_figures.tcl        residue, agreement and SNDR figures of the model
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] solve3.tcl]

namespace eval model_figures {
    variable span 1.0
    variable vref 0.5
}

# --------------------------------------------------------------------------
# Conversions, read as benches/residue.tcl reads them
# --------------------------------------------------------------------------

# Returns {vin vres code} per conversion from the conv lines of a log.
proc model_figures::read_conversions {path vdd} {
    if {[catch {open $path} channel]} { error "cannot read $path" }
    set conversions {}
    foreach line [split [read $channel] "\n"] {
        if {![regexp {^\s*conv\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7} { close $channel; error "garbled line: $line" }
        lassign $words tag index vin vres d1 d0 cm
        foreach value [list $index $vin $vres $d1 $d0 $cm] {
            if {![string is double -strict $value]} { close $channel; error "garbled line: $line" }
        }
        set bits "[expr {$d1 > $vdd / 2.0}][expr {$d0 > $vdd / 2.0}]"
        switch -- $bits {
            10      { set code 1 }
            01      { set code 0 }
            00      { set code -1 }
            default { set code 0 }
        }
        lappend conversions [list $vin $vres $code]
    }
    close $channel
    if {[llength $conversions] == 0} { error "no conversion in $path" }
    return $conversions
}

# Residue error of each conversion in % of span, with the mean removed as
# the converter's own offset.
proc model_figures::residue_errors {conversions} {
    variable span
    variable vref
    set errors {}
    foreach conversion $conversions {
        lassign $conversion vin vres code
        lappend errors [expr {$vres - (2.0 * $vin - $code * $vref)}]
    }
    set offset [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
    return [lmap error $errors {expr {($error - $offset) / $span * 100.0}}]
}

proc model_figures::residue_error_pct {conversions} {
    set worst 0.0
    foreach error [residue_errors $conversions] {
        if {abs($error) > $worst} { set worst [expr {abs($error)}] }
    }
    return $worst
}

# Largest difference of two runs' residue errors on the same inputs
proc model_figures::agreement_pct {model transistor} {
    if {[llength $model] != [llength $transistor]} {
        error "model has [llength $model] conversions and the transistors [llength $transistor]"
    }
    foreach a $model b $transistor {
        if {abs([lindex $a 0] - [lindex $b 0]) > 1e-4} {
            error "inputs differ: [lindex $a 0] against [lindex $b 0]"
        }
    }
    set worst 0.0
    foreach a [residue_errors $model] b [residue_errors $transistor] {
        if {abs($a - $b) > $worst} { set worst [expr {abs($a - $b)}] }
    }
    return $worst
}

# --------------------------------------------------------------------------
# Converter samples and SNDR
# --------------------------------------------------------------------------

proc model_figures::read_samples {path} {
    if {[catch {open $path} channel]} { error "cannot read $path" }
    set samples {}
    foreach line [split [read $channel] "\n"] {
        if {![regexp {^\s*sample\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![string is integer -strict [lindex $words 1]]
            || ![string is double -strict [lindex $words 2]]} {
            close $channel
            error "garbled line: $line"
        }
        if {[lindex $words 1] != [llength $samples]} { close $channel; error "sample out of order: $line" }
        lappend samples [lindex $words 2]
    }
    close $channel
    if {[llength $samples] == 0} { error "no sample in $path" }
    return $samples
}

# Radix-2 FFT of a real sequence, returns {re im} lists
proc model_figures::fft {values} {
    set n [llength $values]
    if {$n < 2 || ($n & ($n - 1)) != 0} { error "FFT length $n is not a power of 2" }
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set k 0} {$k < $n} {incr k} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$k & (1 << $b)} { set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}] }
        }
        lset re $reversed [expr {double([lindex $values $k])}]
    }
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * acos(-1.0) / $size}]
        for {set start 0} {$start < $n} {incr start $size} {
            for {set j 0} {$j < $half} {incr j} {
                set wr [expr {cos($angle * $j)}]
                set wi [expr {sin($angle * $j)}]
                set p [expr {$start + $j}]
                set q [expr {$p + $half}]
                set qr [lindex $re $q]
                set qi [lindex $im $q]
                set tr [expr {$wr * $qr - $wi * $qi}]
                set ti [expr {$wr * $qi + $wi * $qr}]
                set pr [lindex $re $p]
                set pi [lindex $im $p]
                lset re $q [expr {$pr - $tr}]
                lset im $q [expr {$pi - $ti}]
                lset re $p [expr {$pr + $tr}]
                lset im $p [expr {$pi + $ti}]
            }
        }
    }
    return [list $re $im]
}

# SNDR of a coherent sine in the given bin, DC left out. Returns the SNDR
# in dB and the spectrum {bin dBFS} for bins 1 to n/2, where full_scale is
# the amplitude of a full-scale sine in codes.
proc model_figures::sndr {samples signal_bin full_scale} {
    set n [llength $samples]
    if {$signal_bin < 1 || $signal_bin >= $n / 2} { error "signal bin $signal_bin outside 1 to [expr {$n / 2 - 1}]" }
    lassign [fft $samples] re im
    set signal 0.0
    set rest 0.0
    set spectrum {}
    for {set k 1} {$k <= $n / 2} {incr k} {
        set power [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
        # The Nyquist bin has no mirror image, so it carries half the weight.
        set weight [expr {$k == $n / 2 ? 0.5 : 1.0}]
        if {$k == $signal_bin} { set signal $power } else { set rest [expr {$rest + $weight * $power}] }
        set amplitude [expr {sqrt($power) / ($n / 2.0) / $full_scale}]
        lappend spectrum [list $k [expr {$amplitude > 0 ? 20.0 * log10($amplitude) : -300.0}]]
    }
    if {$signal <= 0.0} { error "no signal in bin $signal_bin" }
    if {$rest <= 0.0} { error "no noise or distortion at all, so the SNDR is unbounded" }
    return [list [expr {10.0 * log10($signal / $rest)}] $spectrum]
}

