// ==========================================================================
// logic_reset.sv        unknown outputs of mdac_logic after reset
// ==========================================================================

`timescale 1ns/1ps

module logic_reset;

    localparam real PERIOD   = 50.0;
    localparam real STEP     = 0.25;
    localparam int  PERIODS  = 24;
    localparam int  OUTPUTS  = 17;

    logic ph1_in = 0, ph2_in = 0, rst_n = 0;
    logic q_hi = 0, done_hi = 0, q_lo = 0, done_lo = 0;

    wire  ph1, ph1_b, ph1e, ph1e_b, ph2, ph2_b, comp_clk;
    wire  dp, dp_b, dz, dz_b, dm, dm_b, d1, d0, rst, rst_b;

    mdac_logic dut (
        .ph1_in, .ph2_in, .rst_n, .q_hi, .done_hi, .q_lo, .done_lo,
        .ph1, .ph1_b, .ph1e, .ph1e_b, .ph2, .ph2_b, .comp_clk,
        .dp, .dp_b, .dz, .dz_b, .dm, .dm_b, .d1, .d0, .rst, .rst_b
    );

    // ----------------------------------------------------------------------
    // Outputs under check
    // ----------------------------------------------------------------------

    wire [OUTPUTS-1:0] outputs = {ph1, ph1_b, ph1e, ph1e_b, ph2, ph2_b, comp_clk,
                                  dp, dp_b, dz, dz_b, dm, dm_b, d1, d0, rst, rst_b};
    string names [OUTPUTS] = '{"rst_b", "rst", "d0", "d1", "dm_b", "dm", "dz_b", "dz",
                               "dp_b", "dp", "comp_clk", "ph2_b", "ph2", "ph1e_b", "ph1e",
                               "ph1_b", "ph1"};

    // ----------------------------------------------------------------------
    // Phases, reset and comparators
    // ----------------------------------------------------------------------

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    real start;

    initial begin
        for (int k = 0; k < PERIODS; k++) begin
            start = k * PERIOD;
            wait_until(start + 0.05);
            ph1_in = 1;
            wait_until(start + 22.05);
            ph1_in = 0;
            wait_until(start + 25.05);
            ph2_in = 1;
            wait_until(start + 49.05);
            ph2_in = 0;
        end
    end

    // Asserted from the start, released in phase 1, asserted again in
    // phase 2 after a decision and released in phase 2
    initial begin
        wait_until(2 * PERIOD + 8.0);
        rst_n = 1;
        wait_until(12 * PERIOD + 35.0);
        rst_n = 0;
        wait_until(14 * PERIOD + 30.0);
        rst_n = 1;
    end

    // Decisions 1 ns after comp_clk rises, codes in turn +1, 0, -1
    int decision = 0;
    always @(posedge comp_clk) begin
        #1.0;
        q_hi = decision % 3 == 0;
        q_lo = decision % 3 == 2;
        done_hi = 1;
        done_lo = 1;
        decision++;
    end

    always @(negedge comp_clk) begin
        done_hi = 0;
        done_lo = 0;
    end

    // ----------------------------------------------------------------------
    // Samples
    // ----------------------------------------------------------------------

    int samples = 0, unknown = 0;

    initial begin
        foreach (names[i]) $display("checked %s", names[i]);
        wait_until(5.0);
        while ($realtime < PERIODS * PERIOD) begin
            for (int i = 0; i < OUTPUTS; i++) begin
                samples++;
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                    unknown++;
                    if (unknown <= 20) $display("UNKNOWN %0.3f ns: %s is %b", $realtime, names[i], outputs[i]);
                end
            end
            #(STEP);
        end
        $display("logic_reset: samples = %0d unknown_outputs = %0d", samples, unknown);
        $finish(0);
    end

endmodule
