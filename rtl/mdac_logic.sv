// ==========================================================================
// mdac_logic.sv   phase drivers, code register and DAC decoder
// ==========================================================================

// Supplies are not ports here. scripts/synth_logic.tcl adds vdd and vss
// when it writes the transistor netlist.
module mdac_logic (
    input  logic ph1_in,
    input  logic ph2_in,
    input  logic rst_n,
    input  logic q_hi,
    input  logic done_hi,
    input  logic q_lo,
    input  logic done_lo,
    output logic ph1,
    output logic ph1_b,
    output logic ph1e,
    output logic ph1e_b,
    output logic ph2,
    output logic ph2_b,
    output logic comp_clk,
    output logic dp,
    output logic dp_b,
    output logic dz,
    output logic dz_b,
    output logic dm,
    output logic dm_b,
    output logic d1,
    output logic d0,
    output logic rst,
    output logic rst_b
);

    // ----------------------------------------------------------------------
    // Phase 1 drivers
    // ----------------------------------------------------------------------

    // Only clkdlybuf4s* cells set delays. The long-channel hvt pfet in
    // dlygate4sd3_1 fails the BSIM4 parameter check at ss and -10 C.

    logic ph1e_core, ph1_mid, ph1_delayed, ph2_late;

    // ph2_late keeps ph1e low until ph2 has left the switch gates.
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 ph2_late_delay (.A(ph2), .X(ph2_late));

    assign ph1e_core = ph1_in & ~ph2_in & ~ph2_late;

    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 ph1_delay_1 (.A(ph1e_core), .X(ph1_mid));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s25_1 ph1_delay_2 (.A(ph1_mid),   .X(ph1_delayed));

    (* keep *) sky130_fd_sc_hd__buf_4 ph1e_driver   (.A(ph1e_core),   .X(ph1e));
    (* keep *) sky130_fd_sc_hd__inv_4 ph1e_b_driver (.A(ph1e_core),   .Y(ph1e_b));
    (* keep *) sky130_fd_sc_hd__buf_4 ph1_driver    (.A(ph1_delayed), .X(ph1));
    (* keep *) sky130_fd_sc_hd__inv_4 ph1_b_driver  (.A(ph1_delayed), .Y(ph1_b));

    // ----------------------------------------------------------------------
    // Phase 2 driver
    // ----------------------------------------------------------------------

    logic ph2_delayed, ph2_held, ph1_late, ph2_core;

    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 ph2_delay      (.A(ph2_in),      .X(ph2_delayed));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 ph2_hold_delay (.A(ph2_delayed), .X(ph2_held));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 ph1_late_delay (.A(ph1),    .X(ph1_late));

    // Both edges come from the delayed copy. The rise lands after the
    // register deadline, and the fall lets the next stage's top-plate
    // switch, driven from the undelayed input, open before the feedback
    // and DAC switches here. The driven ph1 and ph1e nets, and ph1 once
    // more through a delay, hold ph2 low at the switch gates even when the
    // input phases overlap.
    assign ph2_core = (ph2_delayed | ph2_held) & ~ph1 & ~ph1_late & ~ph1e;

    (* keep *) sky130_fd_sc_hd__buf_4 ph2_driver   (.A(ph2_core), .X(ph2));
    (* keep *) sky130_fd_sc_hd__inv_4 ph2_b_driver (.A(ph2_core), .Y(ph2_b));

    // ----------------------------------------------------------------------
    // Reset and comparator clock
    // ----------------------------------------------------------------------

    (* keep *) sky130_fd_sc_hd__inv_4 rst_driver   (.A(rst_n), .Y(rst));
    (* keep *) sky130_fd_sc_hd__buf_4 rst_b_driver (.A(rst_n), .X(rst_b));

    logic comp_clk_core;

    assign comp_clk_core = ~ph1e & rst_n;

    (* keep *) sky130_fd_sc_hd__buf_4 comp_clk_driver (.A(comp_clk_core), .X(comp_clk));

    // ----------------------------------------------------------------------
    // Code register
    // ----------------------------------------------------------------------

    logic clear_b, closed, window, load_hi, load_lo, hi, lo;

    assign clear_b = ~ph1e_core & rst_n;

    // The window shuts when the bench ph2 rises and stays shut until the
    // clear. comp_clk stays high until ph1e rises, about 2 ns after the
    // bench ph2 falls, so a window closed by ph2_in alone would open again
    // and load a late decision while ph2 still holds the DAC switches.
    (* keep *) sky130_fd_sc_hd__dlrtp_1 closed_latch (.D(rst_n), .GATE(ph2_in), .RESET_B(clear_b), .Q(closed));

    assign window  = comp_clk_core & ~ph2_in & ~closed;
    assign load_hi = window & done_hi;
    assign load_lo = window & done_lo;

    // Transparent latches with a dedicated clear, instantiated because
    // Yosys turns an inferred latch clear into gates on D and GATE, which
    // race when the clear lifts while q still holds the last decision.
    // Each q settles a gate delay behind its done, so a flop clocked on
    // done would race as well.
    (* keep *) sky130_fd_sc_hd__dlrtp_1 hi_latch (.D(q_hi), .GATE(load_hi), .RESET_B(clear_b), .Q(hi));
    (* keep *) sky130_fd_sc_hd__dlrtp_1 lo_latch (.D(q_lo), .GATE(load_lo), .RESET_B(clear_b), .Q(lo));

    // ----------------------------------------------------------------------
    // Decoder
    // ----------------------------------------------------------------------

    logic plus, zero, minus;
    logic dp_core, dz_core, dm_core;

    assign plus  = hi & ~lo;
    assign minus = lo & ~hi;
    assign zero  = ~(plus | minus);

    assign dp_core = ph2_core & plus;
    assign dz_core = ph2_core & zero;
    assign dm_core = ph2_core & minus;

    (* keep *) sky130_fd_sc_hd__buf_4 dp_driver   (.A(dp_core), .X(dp));
    (* keep *) sky130_fd_sc_hd__inv_4 dp_b_driver (.A(dp_core), .Y(dp_b));
    (* keep *) sky130_fd_sc_hd__buf_4 dz_driver   (.A(dz_core), .X(dz));
    (* keep *) sky130_fd_sc_hd__inv_4 dz_b_driver (.A(dz_core), .Y(dz_b));
    (* keep *) sky130_fd_sc_hd__buf_4 dm_driver   (.A(dm_core), .X(dm));
    (* keep *) sky130_fd_sc_hd__inv_4 dm_b_driver (.A(dm_core), .Y(dm_b));

    (* keep *) sky130_fd_sc_hd__buf_4 d1_driver (.A(plus), .X(d1));
    (* keep *) sky130_fd_sc_hd__buf_4 d0_driver (.A(zero), .X(d0));

endmodule
