# ==========================================================================
# solve3.tcl        3 x 3 linear system for the least-squares fits
# ==========================================================================

# Gauss-Jordan with partial pivoting, "" when singular
proc solve3 {matrix vector} {
    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set row $col} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-12} { return "" }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $col]
        lset vector $col [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k 0} {$k < 3} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    return [lmap k {0 1 2} {expr {[lindex $vector $k] / [lindex $matrix $k $k]}}]
}
