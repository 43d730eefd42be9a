// ==========================================================================
// model_bench.sv        held conversions and converter run of the model
// ==========================================================================

`timescale 1ns / 1fs

module model_bench;

    // Edges at the switch gates, from the rise of ph1e about 1 ns into the
    // bench period. The residue is read where the next stage samples it.
    localparam real PERIOD_NS     = 50.0;
    localparam real PH1E_FALL     = 21.2;
    localparam real DEADLINE      = 23.7;
    localparam real PH2_RISE      = 25.0;
    localparam real READ_AT       = 48.3;
    localparam real PH2_FALL      = 49.5;
    localparam int  RESET_PERIODS = 2;

    real  vin = 0.0, vres;
    logic ph1e = 1'b1, ph2 = 1'b0, rst_n = 1'b0;
    logic comp_clk, dp, dz, dm;
    logic q_hi, done_hi, q_lo, done_lo;
    logic hi = 1'b0, lo = 1'b0, window = 1'b0;

    mdac_stage_model stage (
        .vin(vin), .ph1e(ph1e), .ph2(ph2), .comp_clk(comp_clk),
        .dp(dp), .dz(dz), .dm(dm),
        .q_hi(q_hi), .done_hi(done_hi), .q_lo(q_lo), .done_lo(done_lo),
        .vres(vres)
    );

    // ----------------------------------------------------------------------
    // Code register and decoder, as mdac_logic
    // ----------------------------------------------------------------------

    assign comp_clk = ~ph1e & rst_n;

    always @* begin
        if (ph1e || !rst_n) begin
            hi = 1'b0;
            lo = 1'b0;
        end else if (window) begin
            if (done_hi) hi = q_hi;
            if (done_lo) lo = q_lo;
        end
    end

    wire plus  = hi & ~lo;
    wire minus = lo & ~hi;
    wire zero  = ~(plus | minus);

    assign dp = ph2 & plus;
    assign dz = ph2 & zero;
    assign dm = ph2 & minus;

    // ----------------------------------------------------------------------
    // One period
    // ----------------------------------------------------------------------

    real vdd = 1.8;

    task automatic period(input real value, output real held, output int code);
        ph1e = 1'b1;
        vin = value;
        #(PH1E_FALL);
        ph1e = 1'b0;
        window = rst_n;
        #(DEADLINE - PH1E_FALL);
        window = 1'b0;
        #(PH2_RISE - DEADLINE);
        ph2 = 1'b1;
        #(READ_AT - PH2_RISE);
        held = vres;
        code = plus ? 1 : (minus ? -1 : 0);
        #(PH2_FALL - READ_AT);
        ph2 = 1'b0;
        #(PERIOD_NS - PH2_FALL);
    endtask

    // ----------------------------------------------------------------------
    // Runs
    // ----------------------------------------------------------------------

    initial begin
        string inputs;
        int    fd, count, index, points, cycles, code;
        real   value, held, amplitude;

        void'($value$plusargs("vdd=%f", vdd));

        repeat (RESET_PERIODS) period(0.0, held, code);
        rst_n = 1'b1;

        // Held inputs, one per line, printed as the stage bench prints them
        if ($value$plusargs("inputs=%s", inputs)) begin
            fd = $fopen(inputs, "r");
            if (fd == 0) $fatal(1, "model_bench: cannot open %s", inputs);
            index = 0;
            while (1) begin
                count = $fscanf(fd, "%f", value);
                if (count != 1) break;
                period(value, held, code);
                $display("conv %0d %.9f %.9f %.4f %.4f 0", index, value, held,
                         code == 1 ? vdd : 0.0, code == 0 ? vdd : 0.0);
                index++;
            end
            if (!$feof(fd)) $fatal(1, "model_bench: unreadable line in %s", inputs);
            $fclose(fd);
            if (index == 0) $fatal(1, "model_bench: no input in %s", inputs);
        end

        // Converter: this stage, then an ideal 9-bit back end over +-vref
        else if ($value$plusargs("points=%d", points)) begin
            if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_bench: +cycles is missing");
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_bench: +amplitude is missing");
            for (int k = 0; k < points; k++) begin
                int back;
                value = amplitude * $sin(2.0 * 3.14159265358979 * cycles * k / points);
                period(value, held, code);
                back = $rtoi($floor(held * 512.0 + 0.5));
                if (back > 255)  back = 255;
                if (back < -256) back = -256;
                $display("sample %0d %0d", k, code * 256 + back);
            end
        end

        else $fatal(1, "model_bench: give +inputs=FILE or +points=N");
        $finish;
    end

endmodule
