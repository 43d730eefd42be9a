# ==========================================================================
# mdac_logic.sdc   timing constraints of the stage logic
# ==========================================================================

# --------------------------------------------------------------------------
# Bench period and phases
# --------------------------------------------------------------------------

# The bench phases are data referenced to one virtual clock, so that each
# edge keeps its own time from the timing table and exceptions can name
# the edges that never switch an output.
create_clock -name bench_period -period 50.0

set_input_delay -clock bench_period -rise  0.0 [get_ports ph1_in]
set_input_delay -clock bench_period -fall 22.0 [get_ports ph1_in]
set_input_delay -clock bench_period -rise 25.0 [get_ports ph2_in]
set_input_delay -clock bench_period -fall 49.0 [get_ports ph2_in]

# 50 ohm sources with 100 ps edges
set_drive 0.05 [get_ports {ph1_in ph2_in}]
set_input_transition 0.1 [all_inputs]

# --------------------------------------------------------------------------
# Derate
# --------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --------------------------------------------------------------------------
# Driver nets
# --------------------------------------------------------------------------

proc driver_net {pin} {
    return [get_nets -of_objects [get_pins $pin]]
}

proc input_pins {cell} {
    return [get_pins -of_objects $cell -filter "direction == input"]
}

proc driving_cell {net} {
    return [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
}

set ph1_net       [get_full_name [driver_net ph1_driver/X]]
set ph1e_net      [get_full_name [driver_net ph1e_driver/X]]
set ph1_late_net  [get_full_name [driver_net ph1_late_delay/X]]
set ph1e_core_net [driver_net ph1e_driver/A]
set ph1e_core_pin [get_pins -of_objects $ph1e_core_net -filter "direction == output"]

# --------------------------------------------------------------------------
# Protected cells
# --------------------------------------------------------------------------

# The kit cells named in the RTL set the ph1e-to-ph1 interval and the
# gaps between phases. They keep their size, and no buffer goes onto the
# nets that they drive. Their input nets stay open to repair, so that a
# weak gate in front of them can be sized up. OpenROAD keeps the mark in
# its database; a plain STA run has no such command and skips it.
set protected_names {
    ph2_late_delay ph1_delay_1 ph1_delay_2 ph1e_driver ph1e_b_driver
    ph1_driver ph1_b_driver ph2_delay ph2_hold_delay ph1_late_delay
    ph2_driver ph2_b_driver rst_driver rst_b_driver comp_clk_driver
    hi_latch lo_latch closed_latch dp_driver dp_b_driver dz_driver dz_b_driver
    dm_driver dm_b_driver d1_driver d0_driver
}
set protected_cells [get_cells $protected_names]
if {[info commands set_dont_touch] ne ""} {
    set_dont_touch $protected_cells
    set_dont_touch [get_nets -of_objects [get_pins -of_objects $protected_cells -filter "direction == output"]]
}

# --------------------------------------------------------------------------
# Loop between the phase drivers
# --------------------------------------------------------------------------

# ph1, ph1e and ph1_late hold ph2 and the selects low only when the bench
# phases overlap. With the bench phases 3 ns apart they never set an edge
# of phase 2, so their arcs into the gates of phase 2 are cut.
set phase2_nets {}
foreach pin {ph2_driver/A dp_driver/A dz_driver/A dm_driver/A} {
    lappend phase2_nets [get_full_name [driver_net $pin]]
}

proc reaches_phase2 {net depth} {
    global phase2_nets protected_names
    if {[get_full_name $net] in $phase2_nets} { return 1 }
    if {$depth == 0} { return 0 }
    foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        if {[get_full_name $cell] in $protected_names} { continue }
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
            if {[reaches_phase2 [get_nets -of_objects $output] [expr {$depth - 1}]]} {
                return 1
            }
        }
    }
    return 0
}

foreach held [list $ph1_net $ph1e_net $ph1_late_net] {
    foreach load [get_pins -of_objects [get_nets $held] -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        if {[get_full_name $cell] in $protected_names} { continue }
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
            if {[reaches_phase2 [get_nets -of_objects $output] 3]} {
                set_disable_timing $load
            }
        }
    }
}

# ph2_in enters the ph1e gate directly and through ph2_late. The direct
# arc never sets an edge, because ph1_in has already fallen when ph2_in
# rises and ph2_late falls after ph2_in does.
foreach gate_pin [input_pins [driving_cell $ph1e_core_net]] {
    if {[get_full_name [get_nets -of_objects $gate_pin]] eq "ph2_in"} {
        set_disable_timing $gate_pin
    }
}

# ph1e_core is already low when ph2_late rises.
set_false_path -rise_from [get_ports ph2_in] -through $ph1e_core_pin

# OpenSTA breaks the loop through ph2_late on its own, before it reads
# any constraint. On the netlists of this flow it cuts the ph2_late input
# of the ph1e gate, and that arc then carries no delay. The rise of phase
# 1 that ph2_late holds back is therefore not timed here. The gap from
# phase 2 off to phase 1 on is measured on transistors instead, by the
# routed bench on this netlist at ss and ff (row routed_phase_gap).

# ph2 follows the OR of ph2_delayed and ph2_held, so it rises with the
# first and falls with the second. The other branch never sets the edge.
set ph2_delayed_net [driver_net ph2_delay/X]
set ph2_held_net    [driver_net ph2_hold_delay/X]
foreach pin [get_pins -of_objects $ph2_held_net -filter "direction == input"] {
    set_false_path -rise_from [get_ports ph2_in] -through $pin
}
foreach pin [get_pins -of_objects $ph2_delayed_net -filter "direction == input"] {
    if {[get_full_name $pin] ne "ph2_hold_delay/A"} {
        set_false_path -fall_from [get_ports ph2_in] -through $pin
    }
}

# --------------------------------------------------------------------------
# Code register
# --------------------------------------------------------------------------

# The latch gates see a window that opens with done after ph1e falls and
# closes at the code register deadline (24.7 ns). It is timed as a clock
# at the gate pins that opens 0.1 ns before the deadline. A decision then
# meets setup against the deadline, and the code leaves the latch at the
# deadline, which is the latest it can change in the real window.
create_clock -name code_window -period 50.0 -waveform {24.6 24.7} \
    [get_pins {hi_latch/GATE lo_latch/GATE}]

# q and done arrive after ph1e falls, within the comparator's 1.0 ns
# decision and 0.3 ns latch. Paths from done end at the gate pins, where
# the window clock starts. A done after the deadline leaves the latch
# cleared, which gives D = 0, so done has no deadline of its own.
set comparator_outputs [get_ports {q_hi done_hi q_lo done_lo}]
set_input_delay -clock bench_period -min 22.2 $comparator_outputs
set_input_delay -clock bench_period -max 23.5 $comparator_outputs

# closed_latch shuts the window from the bench ph2 rise until the clear.
# It feeds the window gate ahead of the code_window clock, so its paths
# are part of that clock's source and are not timed. It must set before
# the bench ph2 falls, 24 ns after it rises, which a latch delay meets.

# rst_n is a static mode input. It is held low for a period or more after
# the bias settles and the benches count conversions from its release, so
# no edge of it is timed against the phases.
set_false_path -from [get_ports rst_n]

# --------------------------------------------------------------------------
# Loads
# --------------------------------------------------------------------------

# Switch gate lines across the array, the comparators' clock inputs and
# the next stage's code inputs
set_load 0.05 [all_outputs]

# --------------------------------------------------------------------------
# Phase order at the switch gates
# --------------------------------------------------------------------------

# The phase outputs carry no output delay. Their edges are bounded by
# the checks below, taken between the driver pins within one corner at the
# Liberty thresholds (50 %). The DAC selects follow ph2 through one gate
# of the same depth once the code has settled, which the last check of
# this section holds, so the order is checked on ph2 and ph2_b alone.
# Nothing bounds the rise of phase 1 or the fall of comp_clk from above,
# because tracking lasts 22 ns and the comparators reset for all of it.
set ph1_fall {ph1e_driver/X ph1_driver/X}
set ph1_rise {ph1e_b_driver/Y ph1_b_driver/Y}
set ph2_rise {ph2_driver/X}
set ph2_fall {ph2_b_driver/Y}

# ph1e turns off ahead of ph1 at both gates of each switch
set_data_check -fall_from [get_pins ph1_driver/X] -fall_to [get_pins ph1e_driver/X] -setup 0.3
set_data_check -rise_from [get_pins ph1_b_driver/Y] -rise_to [get_pins ph1e_b_driver/Y] -setup 0.3

# Phase 1 off before phase 2 on. The first edge word names the edge that
# turns a phase 2 switch on.
proc order_check {on_edge on_pins off_edge off_pins} {
    foreach on_pin $on_pins {
        foreach off_pin $off_pins {
            set_data_check -${on_edge}_from [get_pins $on_pin] \
                -${off_edge}_to [get_pins $off_pin] -setup 0.5
        }
    }
}
order_check rise $ph2_rise fall $ph1_fall
order_check rise $ph2_rise rise $ph1_rise
order_check fall $ph2_fall fall $ph1_fall
order_check fall $ph2_fall rise $ph1_rise

# The next stage builds its ph1e from ph2_in with the same cells, so its
# top-plate switch opens as long after 49 ns as this ph1e falls after
# 22 ns. ph2 must fall 0.3 ns after that. The bench phases are 27 ns
# apart, and a hold data check compares with the next period, so the
# margin is 27.3 ns plus one period.
set_data_check -fall_from [get_pins ph1e_driver/X] -fall_to [get_pins ph2_driver/X] -hold 77.3
set_data_check -rise_from [get_pins ph1e_b_driver/Y] -rise_to [get_pins ph2_b_driver/Y] -hold 77.3

# ph1_late, the last of the inputs that hold ph2 low, falls before
# ph2_delayed rises, so the arcs cut above never set an edge of phase 2.
set_data_check -rise_from [get_pins ph2_delay/X] -fall_to [get_pins ph1_late_delay/X] -setup 0.0

# The comparators evaluate only once ph1e has fallen
set_data_check -rise_from [get_pins comp_clk_driver/X] -fall_to [get_pins ph1e_driver/X] -setup 0.0

# The code settles before ph2 opens the selects
foreach code_pin {hi_latch/Q lo_latch/Q} {
    set_data_check -rise_from [get_pins ph2_driver/A] -to [get_pins $code_pin] -setup 0.0
}

# --------------------------------------------------------------------------
# Code outputs
# --------------------------------------------------------------------------

# d1 and d0 leave with the residue, which the next stage takes at the end
# of phase 2 (49 ns).
set_output_delay -clock bench_period 1.0 [get_ports {d1 d0}]
