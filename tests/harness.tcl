# ==========================================================================
# harness.tcl        checks, tolerances and the summary of each test file
# ==========================================================================

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

set passed 0
set failed 0
set missed {}

# Cases listed in tests/known_misses fail without failing the run
set listed {}
set known_misses [file join $root tests known_misses]
if {[file exists $known_misses]} {
    set channel [open $known_misses]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\w+)} $line -> name]} { lappend listed $name }
    }
    close $channel
}

# A condition that raises an error counts as failed
proc check {name condition} {
    if {[catch {uplevel 1 [list expr $condition]} result]} { set result 0 }
    if {$result} {
        incr ::passed
        puts "ok    $name"
    } elseif {$name in $::listed} {
        lappend ::missed $name
        puts "miss  $name (listed)"
    } else {
        incr ::failed
        puts "FAIL  $name"
    }
}

# Writes a test input into the file's scratch folder ($::scratch) and
# returns its path
proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# Runs a deck in ngspice from $::work and returns the count of lines that
# match error_pattern and a dict of the figures whose names match
# figure_pattern
proc run_deck {name text figure_pattern error_pattern} {
    set path [file join $::work $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set figures {}
    set errors 0
    foreach line [split $output "\n"] {
        if {[regexp "^($figure_pattern)\\s+=\\s+(\\S+)" $line -> figure value]} { dict set figures $figure $value }
        if {[regexp -nocase $error_pattern $line]} { incr errors }
    }
    return [list $errors $figures]
}

proc finish {} {
    if {[llength $::missed]} { puts "listed misses: [join $::missed {, }]" }
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
