// ==========================================================================
// logic_tb.sv        self-checking bench of mdac_logic around the model
// ==========================================================================

`timescale 1ns/1ps

// The tests of the bench itself run one pass of the plan
`ifndef PASSES
`define PASSES 2
`endif

module logic_tb;

    // ----------------------------------------------------------------------
    // Period timing (ns)
    // ----------------------------------------------------------------------

    localparam real PERIOD     = 50.0;
    localparam real PH1_RISE   = 0.0;
    localparam real PH1_FALL   = 22.0;
    localparam real PH2_RISE   = 25.0;
    localparam real PH2_FALL   = 49.0;
    localparam real DEADLINE   = 24.7;
    localparam real INPUT_STEP = 10.0;

    // Bench phases reach 50 % half-way through their 100 ps edges. The
    // jitter keeps edges of one period from lining up with the last.
    localparam real EDGE_HALF  = 0.05;
    localparam real JITTER     = 0.025;

    localparam real LEAD_MIN   = 0.3;
    localparam real GAP_MIN    = 0.5;
    localparam real SKEW_MAX   = 0.2;
    localparam real SELECT_LAG = 0.5;
    localparam real CLEAR_MAX  = 1.5;

    localparam real THRESHOLD  = 0.125;
    localparam real VREF       = 0.5;
    localparam real FAR        = 0.04;
    localparam real VRES_TOL   = 0.01;

    // Inside this band around the closing of the register either the
    // decision or D = 0 is accepted, because the latch may or may not
    // take a decision that lands on its closing edge.
    localparam real BAND_START = DEADLINE;
    localparam real BAND_END   = PH2_RISE + 0.3;

    localparam int  MAX_PERIODS = 600;
    localparam real NEVER       = -1.0;

    // ----------------------------------------------------------------------
    // Device under test and model
    // ----------------------------------------------------------------------

    logic ph1_in = 0, ph2_in = 0, rst_n = 0;
    real  vin = 0.0;

    wire  ph1, ph1_b, ph1e, ph1e_b, ph2, ph2_b, comp_clk;
    wire  dp, dp_b, dz, dz_b, dm, dm_b, d1, d0, rst, rst_b;

    wire  model_q_hi, model_done_hi, model_q_lo, model_done_lo;
    real  vres;

    logic forced = 0;
    logic forced_q_hi = 0, forced_done_hi = 0, forced_q_lo = 0, forced_done_lo = 0;

    wire  q_hi    = forced ? forced_q_hi    : model_q_hi;
    wire  done_hi = forced ? forced_done_hi : model_done_hi;
    wire  q_lo    = forced ? forced_q_lo    : model_q_lo;
    wire  done_lo = forced ? forced_done_lo : model_done_lo;

    mdac_logic dut (
        .ph1_in, .ph2_in, .rst_n, .q_hi, .done_hi, .q_lo, .done_lo,
        .ph1, .ph1_b, .ph1e, .ph1e_b, .ph2, .ph2_b, .comp_clk,
        .dp, .dp_b, .dz, .dz_b, .dm, .dm_b, .d1, .d0, .rst, .rst_b
    );

    mdac_stage_model model (
        .vin, .ph1e, .ph2, .comp_clk, .dp, .dz, .dm,
        .q_hi(model_q_hi), .done_hi(model_done_hi),
        .q_lo(model_q_lo), .done_lo(model_done_lo),
        .vres
    );

`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, dut);
`endif

    // ----------------------------------------------------------------------
    // Reporting
    // ----------------------------------------------------------------------

    int checks = 0, failures = 0, periods = 0;

    task automatic check(input bit ok, input string reason);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, reason);
        end
    endtask

    function automatic real in_period(input real t);
        return t - PERIOD * $floor(t / PERIOD);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // ----------------------------------------------------------------------
    // Plan of the run
    // ----------------------------------------------------------------------

    // Each period holds one input. Model periods let the model's own
    // comparators decide. Forced periods drive the comparator pins with
    // set decision times (ns after comp_clk rises, NEVER for none) and
    // q from the thresholds, for orders that no input can reach.
    real plan_vin    [MAX_PERIODS];
    bit  plan_forced [MAX_PERIODS];
    real plan_t_hi   [MAX_PERIODS];
    real plan_t_lo   [MAX_PERIODS];
    int  total = 0;

    real reset_time  [32];
    bit  reset_level [32];
    int  reset_count = 0;

    task automatic add_model(input real value);
        if (total == MAX_PERIODS) $fatal(1, "logic_tb: plan longer than %0d periods", MAX_PERIODS);
        plan_vin[total] = value;
        plan_forced[total] = 0;
        plan_t_hi[total] = NEVER;
        plan_t_lo[total] = NEVER;
        total++;
    endtask

    task automatic add_forced(input real value, input real t_hi, input real t_lo);
        if (total == MAX_PERIODS) $fatal(1, "logic_tb: plan longer than %0d periods", MAX_PERIODS);
        plan_vin[total] = value;
        plan_forced[total] = 1;
        plan_t_hi[total] = t_hi;
        plan_t_lo[total] = t_lo;
        total++;
    endtask

    task automatic add_reset(input real t, input bit level);
        reset_time[reset_count] = t;
        reset_level[reset_count] = level;
        reset_count++;
    endtask

    real far_inputs [9]  = '{-0.5, -0.4, -0.25, -0.1, 0.0, 0.1, 0.25, 0.4, 0.5};
    real offsets    [15] = '{0.03, -0.03, 0.01, -0.01, 1e-3, -1e-3, 1e-5, -1e-5,
                             1e-8, -1e-8, 1e-12, -1e-12, 1e-15, -1e-15, 0.0};
    real set_times  [7]  = '{0.4, 1.2, 1.7, 3.0, 12.0, 26.5, NEVER};
    real forced_vin [3]  = '{0.3, -0.3, 0.0};

    initial begin
        // Reset for two periods, released in phase 1
        add_model(0.3);
        add_model(-0.3);
        add_reset(2 * PERIOD + 8.0, 1);

        for (int pass = 0; pass < `PASSES; pass++) begin
            foreach (far_inputs[i]) add_model(far_inputs[i]);

            // Inputs at a threshold, each after a conversion of the other code
            foreach (offsets[i]) begin
                add_model(-0.4);
                add_model(THRESHOLD + offsets[i]);
            end
            foreach (offsets[i]) begin
                add_model(0.4);
                add_model(-THRESHOLD + offsets[i]);
            end

            foreach (set_times[i]) foreach (set_times[j]) foreach (forced_vin[v])
                add_forced(forced_vin[v], set_times[i], set_times[j]);

            // Resets: in phase 2 after a decision, in the window, released
            // in phase 2, a short pulse in phase 1, and just after capture
            add_model(0.3);
            add_reset(total * PERIOD - PERIOD + 35.0, 0);
            add_reset(total * PERIOD + 8.0, 1);
            add_model(-0.3);
            add_model(0.3);
            add_reset(total * PERIOD - PERIOD + 23.5, 0);
            add_model(-0.3);
            add_reset(total * PERIOD - PERIOD + 30.0, 1);
            add_model(0.3);
            add_reset(total * PERIOD - PERIOD + 5.0, 0);
            add_reset(total * PERIOD - PERIOD + 8.0, 1);
            add_model(-0.3);
            add_reset(total * PERIOD - PERIOD + 49.5, 0);
            add_reset(total * PERIOD + 8.0, 1);
            add_model(0.3);
            add_model(0.0);
        end
        add_model(0.0);
    end

    // ----------------------------------------------------------------------
    // Stimulus
    // ----------------------------------------------------------------------

    int seed = 20260;

    function automatic real jitter();
        return JITTER * ($itor($random(seed) % 1000) / 1000.0);
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    real start;

    initial begin
        #0;
        for (int k = 0; k < total; k++) begin
            start = k * PERIOD;
            wait_until(start + PH1_RISE + EDGE_HALF + jitter());
            ph1_in = 1;
            wait_until(start + INPUT_STEP);
            vin = plan_vin[k];
            forced = plan_forced[k];
            wait_until(start + PH1_FALL + EDGE_HALF + jitter());
            ph1_in = 0;
            wait_until(start + PH2_RISE + EDGE_HALF + jitter());
            ph2_in = 1;
            wait_until(start + PH2_FALL + EDGE_HALF + jitter());
            ph2_in = 0;
        end
        wait_until(total * PERIOD + 5.0);
        finish_run();
    end

    initial begin
        #0;
        for (int i = 0; i < reset_count; i++) begin
            wait_until(reset_time[i]);
            rst_n = reset_level[i];
        end
    end

    // Forced comparators follow the model's law: done a set time after
    // comp_clk rises, q a short delay later, done low when comp_clk falls
    int decision_period;
    always @(posedge comp_clk) begin
        decision_period = int'($floor($realtime / PERIOD));
        if (decision_period < total && plan_forced[decision_period]) begin
            fork
                forced_decision(1'b1, plan_t_hi[decision_period], plan_vin[decision_period] > THRESHOLD);
                forced_decision(1'b0, plan_t_lo[decision_period], plan_vin[decision_period] < -THRESHOLD);
            join_none
        end
    end

    task automatic forced_decision(input bit high, input real t, input bit q);
        if (t == NEVER) return;
        #(t);
        if (!comp_clk) return;
        if (high) forced_done_hi = 1; else forced_done_lo = 1;
        #0.05;
        if (high) forced_q_hi = q; else forced_q_lo = q;
    endtask

    always @(negedge comp_clk) begin
        forced_done_hi = 0;
        forced_done_lo = 0;
    end

    // ----------------------------------------------------------------------
    // Event times
    // ----------------------------------------------------------------------

    // Times are taken from the period's start, and events up to the next
    // input step belong to the period that they end (ph2_fall near 50 ns).
    localparam int EVENTS = 8;
    string event_name [EVENTS] = '{"ph1e_fall", "comp_clk_rise", "ph1_fall", "code_final",
                                   "ph2_rise", "ph2_fall", "ph1e_rise", "clear"};
    real event_earliest [EVENTS];
    real event_latest   [EVENTS];
    real reset_rise = -100.0;

    initial foreach (event_name[i]) begin
        event_earliest[i] = 1e9;
        event_latest[i] = -1e9;
    end

    function automatic real in_cycle(input real t);
        return t - PERIOD * $floor((t - INPUT_STEP) / PERIOD);
    endfunction

    task automatic note_event(input int index, input real t);
        if (t < 5.0) return;
        if (in_cycle(t) < event_earliest[index]) event_earliest[index] = in_cycle(t);
        if (in_cycle(t) > event_latest[index]) event_latest[index] = in_cycle(t);
    endtask

    always @(posedge rst_n) reset_rise = $realtime;

    // ----------------------------------------------------------------------
    // Phase order at the outputs
    // ----------------------------------------------------------------------

    real t_ph1e_fall = -1, t_ph1e_rise = -1, t_ph1_fall = -1, t_ph1_rise = -1;
    real t_ph2_rise = -1, t_ph2_fall = -1;
    real lead_min = 1e9, gap_rise_min = 1e9, gap_fall_min = 1e9;

    always @(negedge ph1e) if ($realtime > 5.0) begin
        t_ph1e_fall = $realtime;
        note_event(0, $realtime);
    end

    always @(posedge comp_clk) if ($realtime - reset_rise > 1.0) note_event(1, $realtime);

    always @(negedge ph1) if ($realtime > 5.0) begin
        t_ph1_fall = $realtime;
        note_event(2, $realtime);
        check(t_ph1e_fall > t_ph1e_rise && t_ph1_fall - t_ph1e_fall >= LEAD_MIN,
              $sformatf("ph1 fell %0.3f ns after ph1e, %0.1f ns needed", t_ph1_fall - t_ph1e_fall, LEAD_MIN));
        if (t_ph1e_fall > t_ph1e_rise && t_ph1_fall - t_ph1e_fall < lead_min)
            lead_min = t_ph1_fall - t_ph1e_fall;
    end

    always @(posedge ph1e) begin
        t_ph1e_rise = $realtime;
        note_event(6, $realtime);
        if (t_ph2_fall > 0) begin
            check(t_ph1e_rise - t_ph2_fall >= GAP_MIN,
                  $sformatf("ph1e rose %0.3f ns after ph2 fell, %0.1f ns needed", t_ph1e_rise - t_ph2_fall, GAP_MIN));
            if (t_ph1e_rise - t_ph2_fall < gap_fall_min) gap_fall_min = t_ph1e_rise - t_ph2_fall;
        end
    end

    always @(posedge ph1) begin
        t_ph1_rise = $realtime;
        check(t_ph1e_rise > t_ph1e_fall && t_ph1_rise >= t_ph1e_rise, "ph1 rose ahead of ph1e");
    end

    always @(posedge ph2) begin
        t_ph2_rise = $realtime;
        note_event(4, $realtime);
        check(t_ph1_fall > t_ph1_rise && t_ph2_rise - t_ph1_fall >= GAP_MIN,
              $sformatf("ph2 rose %0.3f ns after ph1 fell, %0.1f ns needed", t_ph2_rise - t_ph1_fall, GAP_MIN));
        if (t_ph2_rise - t_ph1_fall < gap_rise_min) gap_rise_min = t_ph2_rise - t_ph1_fall;
    end

    always @(negedge ph2) if ($realtime > 5.0) begin
        t_ph2_fall = $realtime;
        note_event(5, $realtime);
    end

    // Phase 2 high together with either phase 1 output is an overlap
    always @(ph1 or ph1e or ph2) begin
        if ($realtime > 5.0)
            check(!(ph2 === 1'b1 && (ph1 !== 1'b0 || ph1e !== 1'b0)) && !(ph1e === 1'b1 && ph2 !== 1'b0),
                  $sformatf("phases overlap: ph1e %b ph1 %b ph2 %b", ph1e, ph1, ph2));
    end

    // ----------------------------------------------------------------------
    // Complements
    // ----------------------------------------------------------------------

    localparam int PAIRS = 8;
    wire [PAIRS-1:0] true_side       = {ph1,   ph1e,   ph2,   dp,   dz,   dm,   rst_b, rst};
    wire [PAIRS-1:0] complement_side = {ph1_b, ph1e_b, ph2_b, dp_b, dz_b, dm_b, rst,   rst_n};
    string pair_name [PAIRS] = '{"rst/rst_n", "rst_b/rst", "dm/dm_b", "dz/dz_b", "dp/dp_b",
                                 "ph2/ph2_b", "ph1e/ph1e_b", "ph1/ph1_b"};

    for (genvar i = 0; i < PAIRS; i++) begin : complement
        real equal_since = 0.0;
        bit  equal = 0;
        always @(true_side[i] or complement_side[i]) begin
            if (true_side[i] === ~complement_side[i] && true_side[i] !== 1'bx && true_side[i] !== 1'bz) begin
                if (equal && $realtime > 5.0)
                    check($realtime - equal_since <= SKEW_MAX,
                          $sformatf("%s not complementary for %0.3f ns", pair_name[i], $realtime - equal_since));
                equal = 0;
            end else if (!equal) begin
                equal = 1;
                equal_since = $realtime;
            end
        end
    end

    // ----------------------------------------------------------------------
    // DAC selects
    // ----------------------------------------------------------------------

    real overlap_since = 0.0, outside_since = 0.0, reset_fall = -100.0;
    bit  overlapping = 0, outside = 0, hold_pending = 0, after_capture = 0;
    real select_edges [16];
    int  select_edge_count = 0;

    always @(negedge rst_n) begin
        reset_fall = $realtime;
        hold_pending = 0;
    end

    int selected;
    always @(dp or dz or dm) begin
        selected = (dp === 1'b1) + (dz === 1'b1) + (dm === 1'b1);
        if (selected > 1 && !overlapping) begin
            overlapping = 1;
            overlap_since = $realtime;
        end else if (selected <= 1 && overlapping) begin
            overlapping = 0;
            check($realtime == overlap_since,
                  $sformatf("two DAC selects on together for %0.3f ns", $realtime - overlap_since));
        end
        if (ph2 === 1'b1 && select_edge_count < 16 && $realtime - reset_fall > 2.0)
            select_edges[select_edge_count++] = $realtime;
    end

    // A select may lead or trail ph2 by the drivers' skew, never more.
    // Selects rise through a slower gate than ph2, so they may lag it
    // by SELECT_LAG, which only narrows the DAC's own connection.
    bit now_outside;
    always @(dp or dz or dm or ph2) begin
        now_outside = (dp !== 1'b0 || dz !== 1'b0 || dm !== 1'b0) && ph2 !== 1'b1;
        if (now_outside && !outside) begin
            outside = 1;
            outside_since = $realtime;
        end else if (!now_outside && outside) begin
            outside = 0;
            if ($realtime > 5.0)
                check($realtime - outside_since <= SKEW_MAX,
                      $sformatf("DAC select on outside phase 2 for %0.3f ns", $realtime - outside_since));
        end
    end

    always @(negedge ph2) begin
        for (int i = 0; i < select_edge_count; i++)
            check(select_edges[i] <= t_ph2_rise + SELECT_LAG || select_edges[i] >= $realtime - SKEW_MAX,
                  $sformatf("DAC select changed %0.3f ns into phase 2", select_edges[i] - t_ph2_rise));
        select_edge_count = 0;
    end

    always @(posedge ph2) select_edge_count = 0;

    // ----------------------------------------------------------------------
    // Comparator decisions of the period
    // ----------------------------------------------------------------------

    real t_done_hi = NEVER, t_done_lo = NEVER;
    bit  q_hi_closed = 0, q_lo_closed = 0, q_hi_after = 0, q_lo_after = 0;
    bit  reset_seen = 0;

    always @(posedge comp_clk) begin
        t_done_hi = NEVER;
        t_done_lo = NEVER;
    end

    always @(posedge done_hi) if (t_done_hi == NEVER) t_done_hi = in_period($realtime);
    always @(posedge done_lo) if (t_done_lo == NEVER) t_done_lo = in_period($realtime);

    // q settles a little after done and holds the last decision until
    // then, so a decision inside the band may leave either value loaded
    always @(posedge ph2_in) begin
        q_hi_closed = q_hi;
        q_lo_closed = q_lo;
        #(BAND_END - PH2_RISE);
        q_hi_after = q_hi;
        q_lo_after = q_lo;
    end

    always @(negedge rst_n) reset_seen = 1;

    initial begin
        #0;
        for (int k = 0; k < MAX_PERIODS; k++) begin
            wait_until(k * PERIOD + INPUT_STEP + 0.01);
            reset_seen = !rst_n;
        end
    end

    // The register must clear within CLEAR_MAX of rst_n falling
    always @(negedge rst_n) begin
        #(CLEAR_MAX);
        check(d1 === 1'b0 && d0 === 1'b1, $sformatf("code %b%b, not cleared by reset", d1, d0));
    end

    // ----------------------------------------------------------------------
    // Expected code
    // ----------------------------------------------------------------------

    // 0: not loaded, 1: loaded, 2: loaded or not
    function automatic int taken(input real t_done);
        if (t_done == NEVER || t_done < 10.0 || t_done > BAND_END) return 0;
        if (t_done < BAND_START) return 1;
        return 2;
    endfunction

    function automatic int code_of(input bit high, input bit low);
        if (high && !low) return 1;
        if (low && !high) return -1;
        return 0;
    endfunction

    function automatic string code_name(input int code);
        return code > 0 ? "+1" : code < 0 ? "-1" : "0";
    endfunction

    int order_count [8];
    string order_name [8] = '{"high_first", "low_first", "together", "one_late", "both_late",
                              "one_never", "both_never", "reset"};

    function automatic int order_of(input real t_hi, input real t_lo, input bit reset);
        bit hi_late = t_hi == NEVER || t_hi > PH2_RISE;
        bit lo_late = t_lo == NEVER || t_lo > PH2_RISE;
        if (reset) return 7;
        if (t_hi == NEVER && t_lo == NEVER) return 6;
        if (t_hi == NEVER || t_lo == NEVER) return 5;
        if (hi_late && lo_late) return 4;
        if (hi_late || lo_late) return 3;
        if (magnitude(t_hi - t_lo) < 0.001) return 2;
        return t_hi < t_lo ? 0 : 1;
    endfunction

    // ----------------------------------------------------------------------
    // Code capture
    // ----------------------------------------------------------------------

    // d1 and d0 are valid from the rise of ph2 at the logic's output to
    // the fall of the bench ph2, on which they are captured. The clear
    // must come after that edge.
    real t_code_change = 0.0, t_capture = -1.0;
    real setup_min = 1e9, hold_min = 1e9, settle_min = 1e9;

    // After the capture edge the code holds while ph2 still holds the DAC,
    // unless reset clears it
    always @(d1 or d0) begin
        t_code_change = $realtime;
        if (after_capture && rst_n)
            check(t_ph2_fall > t_capture,
                  $sformatf("code moved to %b%b %0.3f ns after the capture edge, inside phase 2", d1, d0, $realtime - t_capture));
        if (hold_pending) begin
            hold_pending = 0;
            note_event(7, $realtime);
            check($realtime > t_capture, "code changed at the capture edge");
            if ($realtime - t_capture < hold_min) hold_min = $realtime - t_capture;
        end
    end

    always @(negedge ph2_in) capture();

    task automatic capture();
        int  k = int'($floor($realtime / PERIOD));
        real v = plan_vin[k];
        int  hi_taken = taken(t_done_hi);
        int  lo_taken = taken(t_done_lo);
        bit  hi_value = q_hi_closed, lo_value = q_lo_closed;
        bit  hi_allowed [2], lo_allowed [2];
        int  code = d1 === 1'b1 && d0 === 1'b0 ? 1 : d1 === 1'b0 && d0 === 1'b1 ? 0 :
                              d1 === 1'b0 && d0 === 1'b0 ? -1 : 9;
        int  dac = dp === 1'b1 && dz === 1'b0 && dm === 1'b0 ? 1 :
                             dz === 1'b1 && dp === 1'b0 && dm === 1'b0 ? 0 :
                             dm === 1'b1 && dp === 1'b0 && dz === 1'b0 ? -1 : 9;
        bit  allowed = 0;
        string expected = "";

        t_capture = $realtime;
        periods++;
        order_count[order_of(t_done_hi, t_done_lo, reset_seen)]++;

        if (reset_seen) begin
            check(code == 0, $sformatf("period %0d: code %b%b under reset, 01 expected", k, d1, d0));
            check(dac == 0, $sformatf("period %0d: selects dp %b dz %b dm %b under reset, dz expected", k, dp, dz, dm));
            if (!rst_n)
                check(comp_clk === 1'b0, $sformatf("period %0d: comp_clk %b under reset", k, comp_clk));
        end else begin
            // Every code that the decisions allow
            for (int b = 0; b < 2; b++) begin
                hi_allowed[b] = hi_taken == 0 ? b == 0 : hi_taken == 1 ? b == hi_value :
                                b == 0 || b == hi_value || b == q_hi_after;
                lo_allowed[b] = lo_taken == 0 ? b == 0 : lo_taken == 1 ? b == lo_value :
                                b == 0 || b == lo_value || b == q_lo_after;
            end
            for (int h = 0; h < 2; h++) for (int l = 0; l < 2; l++) begin
                if (!hi_allowed[h] || !lo_allowed[l]) continue;
                if (code_of(h, l) == code) allowed = 1;
                expected = {expected, expected == "" ? "" : " or ", code_name(code_of(h, l))};
            end
            check(allowed, $sformatf("period %0d: vin %g, decisions at %0.3f and %0.3f ns, code %b%b, D = %s expected",
                                     k, v, t_done_hi, t_done_lo, d1, d0, expected));
            check(dac == code, $sformatf("period %0d: selects dp %b dz %b dm %b against code %b%b", k, dp, dz, dm, d1, d0));

            // The model's comparators against the thresholds, away from them
            if (!plan_forced[k]) begin
                if (magnitude(v - THRESHOLD) > FAR)
                    check(hi_taken == 1 && hi_value == (v > THRESHOLD),
                          $sformatf("period %0d: vin %g, high comparator q %b at %0.3f ns", k, v, hi_value, t_done_hi));
                if (magnitude(v + THRESHOLD) > FAR)
                    check(lo_taken == 1 && lo_value == (v < -THRESHOLD),
                          $sformatf("period %0d: vin %g, low comparator q %b at %0.3f ns", k, v, lo_value, t_done_lo));
            end

            // Code stable from the rise of ph2 to the capture edge
            check(t_code_change < t_ph2_rise,
                  $sformatf("period %0d: code moved %0.3f ns after ph2 rose", k, t_code_change - t_ph2_rise));
            if (t_ph2_rise - t_code_change < settle_min) settle_min = t_ph2_rise - t_code_change;
            if (t_code_change > t_ph1e_fall) note_event(3, t_code_change);
            if ($realtime - t_code_change < setup_min) setup_min = $realtime - t_code_change;
        end

        if (dac != 9 && magnitude(v) <= VREF)
            check(magnitude(vres - (2.0 * v - dac * VREF)) <= VRES_TOL,
                  $sformatf("period %0d: vres %0.4f V with D = %s, vin %g", k, vres, code_name(dac), v));

        hold_pending = code != 0;
        after_capture = 1;
    endtask

    // Cleared before the next comparator window opens
    always @(negedge ph1e) begin
        after_capture = 0;
        if (t_capture > 0 && rst_n)
            check(d1 === 1'b0 && d0 === 1'b1, $sformatf("code %b%b not cleared before the comparators start", d1, d0));
    end

    // ----------------------------------------------------------------------
    // Summary
    // ----------------------------------------------------------------------

    // A margin that no period measured is left out
    task automatic margin(input string name, input real value);
        if (value < 1e8) $display("margin %s = %0.3f", name, value);
    endtask

    task automatic finish_run();
        foreach (order_name[i]) $display("order %s = %0d", order_name[i], order_count[i]);
        margin("ph1e_lead_ns", lead_min);
        margin("gap_ph1_ph2_ns", gap_rise_min);
        margin("gap_ph2_ph1e_ns", gap_fall_min);
        margin("code_settle_ns", settle_min);
        margin("capture_setup_ns", setup_min);
        margin("capture_hold_ns", hold_min);
        foreach (event_name[i])
            if (event_latest[i] > -1e8)
                $display("event %s = %0.3f %0.3f", event_name[i], event_earliest[i], event_latest[i]);
        $display("logic_tb: periods = %0d checks = %0d failures = %0d", periods, checks, failures);
        $finish(0);
    endtask

endmodule
