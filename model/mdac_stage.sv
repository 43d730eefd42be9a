// ==========================================================================
// mdac_stage.sv        real-number model of the 1.5-bit MDAC stage
// ==========================================================================

`timescale 1ns / 1fs

module mdac_stage_model #(
    parameter real CS_CF         = 1.0,      // Cs/Cf
    parameter real BETA          = 0.5,      // feedback factor in phase 2
    parameter real BETA_GBW_MHZ  = 70.0,     // closed-loop bandwidth
    parameter real SLEW_V_PER_NS = 1.0,      // differential output slew limit
    parameter real VREF          = 0.5,      // vrefp - vrefn at the pins, V
    parameter real GAIN_FLAT     = 1.0e6,    // open-loop gain with no table
    parameter real OFFSET_HI     = 0.0,      // threshold errors, V
    parameter real OFFSET_LO     = 0.0,
    parameter real COMP_T0_NS    = 0.3,      // decision time at COMP_V1_V
    parameter real COMP_TAU_NS   = 0.05,     // regeneration time constant
    parameter real COMP_V1_V     = 0.1,      // overdrive that needs no regeneration
    parameter real COMP_Q_NS     = 0.03,     // q behind done
    parameter real INJ_C0_V      = 0.0,      // injection and kick at the output:
    parameter real INJ_C1        = 0.0,      //   c0 + c1 vres + c2 vres^2
    parameter real INJ_C2_PER_V  = 0.0,
    parameter real NOISE_UV      = 0.0,      // input-referred noise, rms
    parameter int  NOISE_SEED    = 1,
    parameter real STEP_NS       = 0.05      // settling update step
) (
    input  real  vin,                 // vinp - vinn at the pins, V
    input  logic ph1e,                // top-plate phase at the switch gates; its fall takes the sample
    input  logic ph2,                 // amplify phase at the switch gates
    input  logic comp_clk,            // comparator clock from mdac_logic; its rise starts a decision
    input  logic dp, dz, dm,          // DAC selects from mdac_logic (D = +1, 0, -1)
    output logic q_hi, done_hi,       // comparator for +125 mV, into mdac_logic
    output logic q_lo, done_lo,       // comparator for -125 mV (its q is 1 when vin < -threshold)
    output real  vres                 // voutp - voutn, V
);

    localparam real THRESHOLD = 0.125;
    localparam int  MAX_POINTS = 4096;

    // ----------------------------------------------------------------------
    // Parameters, overridden by +mdac_params=FILE
    // ----------------------------------------------------------------------

    real cs_cf, beta, beta_gbw_mhz, slew_v_per_ns, vref;
    real offset_hi, offset_lo, comp_t0_ns, comp_tau_ns, comp_v1_v, comp_q_ns;
    real inj_c0_v, inj_c1, inj_c2_per_v, noise_uv;
    int  noise_seed;

    real gain_vout [0:MAX_POINTS-1];
    real gain_value[0:MAX_POINTS-1];
    int  gain_points;

    task automatic read_parameters(input string path);
        int    fd, count, seen_mask, index;
        string name, rest;
        real   value, second;
        string names[15] = '{"cs_cf", "beta", "beta_gbw_mhz", "slew_v_per_ns", "vref",
                             "offset_hi", "offset_lo", "comp_t0_ns", "comp_tau_ns", "comp_v1_v",
                             "comp_q_ns", "inj_c0_v", "inj_c1", "inj_c2_per_v", "noise_uv"};

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "mdac_stage_model: cannot open %s", path);
        seen_mask   = 0;
        gain_points = 0;

        while (1) begin
            count = $fscanf(fd, "%s", name);
            if (count != 1) break;
            if (name.substr(0, 0) == "#") begin
                void'($fgets(rest, fd));
                continue;
            end
            if (name == "gain") begin
                count = $fscanf(fd, "%f %f", value, second);
                if (count != 2) $fatal(1, "mdac_stage_model: %s: unreadable gain line", path);
                if (gain_points == MAX_POINTS) $fatal(1, "mdac_stage_model: %s: gain table too long", path);
                if (gain_points > 0 && value <= gain_vout[gain_points-1])
                    $fatal(1, "mdac_stage_model: %s: gain table not in rising output order", path);
                if (second <= 0.0) $fatal(1, "mdac_stage_model: %s: gain %g is not positive", path, second);
                gain_vout[gain_points]  = value;
                gain_value[gain_points] = second;
                gain_points++;
                continue;
            end
            if (name == "noise_seed") begin
                count = $fscanf(fd, "%d", index);
                if (count != 1) $fatal(1, "mdac_stage_model: %s: unreadable value of noise_seed", path);
                noise_seed = index;
                seen_mask |= 1 << 15;
                continue;
            end
            count = $fscanf(fd, "%f", value);
            if (count != 1) $fatal(1, "mdac_stage_model: %s: unreadable value of %s", path, name);
            index = -1;
            foreach (names[k]) if (names[k] == name) index = k;
            if (index < 0) $fatal(1, "mdac_stage_model: %s: unknown name %s", path, name);
            seen_mask |= 1 << index;
            case (index)
                0:  cs_cf         = value;
                1:  beta          = value;
                2:  beta_gbw_mhz  = value;
                3:  slew_v_per_ns = value;
                4:  vref          = value;
                5:  offset_hi     = value;
                6:  offset_lo     = value;
                7:  comp_t0_ns    = value;
                8:  comp_tau_ns   = value;
                9:  comp_v1_v     = value;
                10: comp_q_ns     = value;
                11: inj_c0_v      = value;
                12: inj_c1        = value;
                13: inj_c2_per_v  = value;
                14: noise_uv      = value;
            endcase
        end
        if (!$feof(fd)) $fatal(1, "mdac_stage_model: %s: unreadable line after %s", path, name);
        $fclose(fd);

        foreach (names[k])
            if (!(seen_mask & (1 << k))) $fatal(1, "mdac_stage_model: %s: %s is missing", path, names[k]);
        if (!(seen_mask & (1 << 15))) $fatal(1, "mdac_stage_model: %s: noise_seed is missing", path);
        if (gain_points < 2) $fatal(1, "mdac_stage_model: %s: gain table needs two points or more", path);
        if (beta <= 0.0 || beta_gbw_mhz <= 0.0 || slew_v_per_ns <= 0.0 || comp_tau_ns <= 0.0 || comp_v1_v <= 0.0)
            $fatal(1, "mdac_stage_model: %s: beta, bandwidth, slew and comparator constants must be positive", path);
    endtask

    initial begin
        string path;

        cs_cf         = CS_CF;
        beta          = BETA;
        beta_gbw_mhz  = BETA_GBW_MHZ;
        slew_v_per_ns = SLEW_V_PER_NS;
        vref          = VREF;
        offset_hi     = OFFSET_HI;
        offset_lo     = OFFSET_LO;
        comp_t0_ns    = COMP_T0_NS;
        comp_tau_ns   = COMP_TAU_NS;
        comp_v1_v     = COMP_V1_V;
        comp_q_ns     = COMP_Q_NS;
        inj_c0_v      = INJ_C0_V;
        inj_c1        = INJ_C1;
        inj_c2_per_v  = INJ_C2_PER_V;
        noise_uv      = NOISE_UV;
        noise_seed    = NOISE_SEED;
        gain_vout[0]  = -1.0;
        gain_vout[1]  = 1.0;
        gain_value[0] = GAIN_FLAT;
        gain_value[1] = GAIN_FLAT;
        gain_points   = 2;

        if ($value$plusargs("mdac_params=%s", path)) read_parameters(path);
    end

    // ----------------------------------------------------------------------
    // Residue equations
    // ----------------------------------------------------------------------

    function automatic real open_loop_gain(input real vout);
        if (vout <= gain_vout[0]) return gain_value[0];
        for (int k = 1; k < gain_points; k++)
            if (vout <= gain_vout[k])
                return gain_value[k-1] + (gain_value[k] - gain_value[k-1])
                       * (vout - gain_vout[k-1]) / (gain_vout[k] - gain_vout[k-1]);
        return gain_value[gain_points-1];
    endfunction

    // Vres = (1 + Cs/Cf) Vin - D (Cs/Cf) Vref, divided by 1 + 1/(A beta)
    // with A taken at the output it settles to, then injection added.
    function automatic real settled_residue(input real vin_held, input int code);
        real ideal, vout;
        ideal = (1.0 + cs_cf) * vin_held - code * cs_cf * vref;
        vout  = ideal;
        repeat (8) vout = ideal / (1.0 + 1.0 / (open_loop_gain(vout) * beta));
        return vout + inj_c0_v + inj_c1 * vout + inj_c2_per_v * vout * vout;
    endfunction

    // Slewing until the error is SR tau, then single-pole settling
    function automatic real settling(input real start, input real target, input real t_ns);
        real tau_ns, step, slew_ns;
        tau_ns  = 1.0e3 / (2.0 * 3.14159265358979 * beta_gbw_mhz);
        step    = target - start;
        slew_ns = (step < 0 ? -step : step) / slew_v_per_ns - tau_ns;
        if (slew_ns <= 0.0) return target - step * $exp(-t_ns / tau_ns);
        if (t_ns <= slew_ns) return start + (step < 0 ? -1.0 : 1.0) * slew_v_per_ns * t_ns;
        return target - (step < 0 ? -1.0 : 1.0) * slew_v_per_ns * tau_ns * $exp(-(t_ns - slew_ns) / tau_ns);
    endfunction

    // ----------------------------------------------------------------------
    // Sampling and amplification
    // ----------------------------------------------------------------------

    real vin_held = 0.0;

    initial vres = 0.0;

    always @(negedge ph1e)
        vin_held = vin + noise_uv * 1.0e-6 * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;

    // ph1 shorts the outputs for the whole sampling phase
    always @(posedge ph1e) vres = 0.0;

    always @(posedge ph2) begin : amplify
        real start, target, t_start;
        int  code, settled_code;
        start        = vres;
        t_start      = $realtime;
        target       = start;
        settled_code = 2;
        while (ph2 === 1'b1) begin
            #(STEP_NS);
            case ({dp, dz, dm})
                3'b100:  code = 1;
                3'b010:  code = 0;
                3'b001:  code = -1;
                3'b000:  code = settled_code;
                default: begin
                    $error("mdac_stage_model: more than one DAC select at %t", $realtime);
                    code = settled_code;
                end
            endcase
            if (code != settled_code && code != 2) begin
                settled_code = code;
                target = settled_residue(vin_held, code);
            end
            vres = settling(start, target, $realtime - t_start);
        end
    end

    // ----------------------------------------------------------------------
    // Comparators
    // ----------------------------------------------------------------------

    // Regeneration law: t = t0 + tau ln(v1 / |overdrive|), never at zero
    function automatic real decision_ns(input real overdrive);
        real magnitude;
        magnitude = overdrive < 0 ? -overdrive : overdrive;
        if (magnitude >= comp_v1_v) return comp_t0_ns;
        return comp_t0_ns + comp_tau_ns * $ln(comp_v1_v / magnitude);
    endfunction

    // Index 0 is the +threshold comparator, index 1 the -threshold one
    logic [1:0] q, done;
    int         round = 0;    // both comparators share the clock's rounds

    assign q_hi    = q[0];
    assign done_hi = done[0];
    assign q_lo    = q[1];
    assign done_lo = done[1];

    initial begin
        q = 2'b00;
        done = 2'b00;
    end

    always @(posedge comp_clk) begin
        real overdrive_hi, overdrive_lo;
        round++;
        overdrive_hi = vin - (THRESHOLD + offset_hi);
        overdrive_lo = (-THRESHOLD + offset_lo) - vin;
        if (overdrive_hi != 0.0) fork
            decide(0, round, overdrive_hi > 0, decision_ns(overdrive_hi));
        join_none
        if (overdrive_lo != 0.0) fork
            decide(1, round, overdrive_lo > 0, decision_ns(overdrive_lo));
        join_none
    end

    always @(negedge comp_clk) begin
        round++;
        done = 2'b00;
    end

    // A decision still running when its round has moved on is dropped
    task automatic decide(input int side, input int ticket, input logic value, input real delay_ns);
        #(delay_ns);
        if (ticket != round) return;
        done[side] = 1'b1;
        #(comp_q_ns);
        if (ticket != round) return;
        q[side] = value;
    endtask

endmodule
