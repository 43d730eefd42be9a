// ==========================================================================
// logic_double.sv        mdac_logic stand-in with set delays, for tests
// ==========================================================================

`timescale 1ns/1ps

`ifndef LEAD_NS
`define LEAD_NS 0.7
`endif
`ifndef ORDER
`define ORDER 0
`endif

module mdac_logic (
    input  logic ph1_in, ph2_in, rst_n,
    input  logic q_hi, done_hi, q_lo, done_lo,
    output logic ph1, ph1_b, ph1e, ph1e_b, ph2, ph2_b, comp_clk,
    output logic dp, dp_b, dz, dz_b, dm, dm_b, d1, d0, rst, rst_b
);

    // ----------------------------------------------------------------------
    // Delay scale
    // ----------------------------------------------------------------------

    // Each margin follows one bench edge through fixed delays, so its
    // answer is exact: ph1e lead LEAD_NS, ph2 fall to ph1e rise 0.9 ns,
    // code hold after the capture edge 2.0 ns. ALTERNATE doubles every
    // delay in every other period, starting as ORDER picks.

    real scale = 1.0;
    int  decisions = 0;

`ifdef ALTERNATE
    always @(posedge comp_clk) begin
        decisions++;
        scale = (decisions + `ORDER) % 2 ? 2.0 : 1.0;
    end
`endif

    // ----------------------------------------------------------------------
    // Phases
    // ----------------------------------------------------------------------

    logic ph1e_core = 0, ph2_delayed = 0, ph2_late = 0;

    always @* ph1e_core = ph1_in & ~ph2_in & ~ph2_late;

    initial begin
        ph1e = 0;
        ph1 = 0;
        ph2 = 0;
    end

    always @(ph1e_core) begin
        ph1e <= #(0.4 * scale) ph1e_core;
        ph1  <= #((0.4 + `LEAD_NS) * scale) ph1e_core;
    end

    always @(posedge ph2_in) ph2_delayed <= #(1.0 * scale) 1'b1;
    always @(negedge ph2_in) ph2_delayed <= #(1.3 * scale) 1'b0;

    always @* ph2 = ph2_delayed & ~ph1 & ~ph1e;
    always @(ph2) ph2_late <= #(0.5 * scale) ph2;

    assign ph1_b  = ~ph1;
    assign ph1e_b = ~ph1e;
    assign ph2_b  = ~ph2;
    assign rst    = ~rst_n;
    assign rst_b  = rst_n;

    always @(ph1e or rst_n) comp_clk <= #(0.3 * scale) ~ph1e & rst_n;

    // ----------------------------------------------------------------------
    // Code register
    // ----------------------------------------------------------------------

    logic clear_b, closed = 0, window, hi = 0, lo = 0, early_clear = 0;

`ifdef CLEAR_EARLY
    // Clears 23 ns after the bench ph2 rises, 1 ns ahead of the capture edge
    always @(posedge ph2_in) begin
        #23.0 early_clear = 1;
        #1.0 early_clear = 0;
    end
`endif

    assign clear_b = ~ph1e_core & rst_n & ~early_clear;

    always @* begin
        if (!clear_b) closed = 0;
        else if (ph2_in) closed = rst_n;
    end

`ifdef REOPEN
    assign window = comp_clk & ~ph2_in;
`elsif NO_DEADLINE
    assign window = comp_clk;
`else
    assign window = comp_clk & ~ph2_in & ~closed;
`endif

    always @* begin
        if (!clear_b) hi = 0;
        else if (window && done_hi) hi = q_hi;
        if (!clear_b) lo = 0;
        else if (window && done_lo) lo = q_lo;
    end

    // ----------------------------------------------------------------------
    // Decoder
    // ----------------------------------------------------------------------

    logic plus, zero, minus;

`ifdef SWAP_SIGN
    assign plus  = lo & ~hi;
    assign minus = hi & ~lo;
`else
    assign plus  = hi & ~lo;
    assign minus = lo & ~hi;
`endif
    assign zero  = ~(plus | minus);

    initial begin
        d1 = 0;
        d0 = 1;
    end

    always @(plus or zero) begin
        d1 <= #(0.2 * scale) plus;
        d0 <= #(0.2 * scale) zero;
    end

    assign dp   = ph2 & plus;
    assign dz   = ph2 & zero;
    assign dm   = ph2 & minus;
    assign dp_b = ~dp;
    assign dz_b = ~dz;
    assign dm_b = ~dm;

endmodule
