// Self-checking testbench of puf_seq around the real-number model puf_model.

`timescale 1ns / 1ps

// Icarus runs this bench, because it is four-state and takes the model's reals, $exp and $dist_normal as written.
module seq_bench;

    // CLOCK AND LIMITS
    localparam real FAST_HALF   = 500.0;            // ns, 1 MHz
    localparam real LP_HALF     = 1.0e9 / 65536.0;  // ns, 32.768 kHz
    localparam int  MAX_EVENTS  = 96;               // per signal and read
    localparam int  MAX_PRINTED = 60;
    localparam int  EDGE_LIMIT  = 100000;           // watchdog, clock edges
    localparam real READ_LIMIT_US = 500.0;          // fast read
    localparam real BIT_LIMIT_US  = 300.0;          // one LP bit
    localparam real RESIDUAL    = 0.25e-3;          // V, the model's split error

    // SIGNALS
    logic        CLK   = 1'b0;
    logic        RST_N = 1'b0;
    logic        START = 1'b0;
    logic        RANGE = 1'b1;
    wire         BIT, EN, RNG, SPLIT, CHOP, YRST, COMP, STROBE, DONE, BUSY;
    wire  [15:0] SEL, KEY;

    puf_seq dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .RANGE(RANGE), .BIT(BIT),
        .EN(EN), .RNG(RNG), .SEL(SEL), .SPLIT(SPLIT), .CHOP(CHOP), .YRST(YRST),
        .COMP(COMP), .STROBE(STROBE), .KEY(KEY), .DONE(DONE), .BUSY(BUSY)
    );

    // A residual away from zero, so that a pair just above it reads 1 although its offset is positive.
    puf_model #(.V_SPLIT(RESIDUAL)) model (
        .EN(EN), .RNG(RNG), .SEL(SEL), .SPLIT(SPLIT), .CHOP(CHOP), .YRST(YRST),
        .COMP(COMP), .STROBE(STROBE), .BIT(BIT)
    );

    // CLOCK
    // The edge counter moves before the clock, so every process woken by an edge sees its index.
    real half_period = FAST_HALF;
    int  edges       = 0;
    real edge_time   = 0.0;

    always begin
        #(half_period);
        edges     = edges + 1;
        edge_time = $realtime;
        CLK       = ~CLK;
    end

    // CHECKS
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name, input string detail);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= MAX_PRINTED) $display("FAIL %s: %s", name, detail);
        end
    endtask

    // READ TABLE
    function automatic int reset_cycles(input bit fast, input int k);
        if (k == 0) return fast ? 16 : 2;
        return 1;
    endfunction

    function automatic int comp_cycles(input bit fast, input int k);
        if (fast) return (k == 0) ? 24 : 12;
        return 4;
    endfunction

    function automatic int compare_cycles(input bit fast);
        return fast ? 8 : 2;
    endfunction

    // READ PLAN, in half cycles from the rising edge that samples START
    // COMP is held from the edge that ends the count to the next falling edge, and the gap is the
    // half cycle from there to SEL, so a bit takes reset + compensation + 1 + comparison cycles.
    int bit_start [0:16];
    int yrst_fall [0:15];
    int chop_rise [0:15];
    int comp_fall [0:15];
    int sel_rise  [0:15];

    task automatic plan_read(input bit fast);
        int h;
        int c;
        h = 0;
        for (int k = 0; k < 16; k++) begin
            c            = comp_cycles(fast, k);
            bit_start[k] = h;
            yrst_fall[k] = h + 2 * reset_cycles(fast, k);
            chop_rise[k] = yrst_fall[k] + 2 * (c - c / 2);
            comp_fall[k] = yrst_fall[k] + 2 * c + 1;
            sel_rise[k]  = comp_fall[k] + 1;
            h            = sel_rise[k] + 2 * compare_cycles(fast);
        end
        bit_start[16] = h;
    endtask

    // EVENT LOG
    localparam int S_EN = 0, S_BUSY = 1, S_DONE = 2, S_RNG = 3, S_YRST = 4, S_SPLIT = 5,
                   S_COMP = 6, S_CHOP = 7, S_STROBE = 8, S_SEL = 9, S_KEY = 10, SIGNALS = 11;

    int          start_edge = 0;
    int          ev_count   [0:SIGNALS-1];
    int          ev_half    [0:SIGNALS-1][0:MAX_EVENTS-1];
    logic [15:0] ev_value   [0:SIGNALS-1][0:MAX_EVENTS-1];
    bit          ev_on_edge [0:SIGNALS-1][0:MAX_EVENTS-1];

    int          exp_count  [0:SIGNALS-1];
    int          exp_half   [0:SIGNALS-1][0:MAX_EVENTS-1];
    logic [15:0] exp_value  [0:SIGNALS-1][0:MAX_EVENTS-1];
    int          exp_bit    [0:SIGNALS-1][0:MAX_EVENTS-1];

    function automatic string signal_name(input int signal);
        case (signal)
            S_EN:     return "EN";
            S_BUSY:   return "BUSY";
            S_DONE:   return "DONE";
            S_RNG:    return "RNG";
            S_YRST:   return "YRST";
            S_SPLIT:  return "SPLIT";
            S_COMP:   return "COMP";
            S_CHOP:   return "CHOP";
            S_STROBE: return "STROBE";
            S_SEL:    return "SEL";
            default:  return "KEY";
        endcase
    endfunction

    // check name of an expected edge, after the phase rule that places it
    function automatic string edge_name(input int signal, input logic [15:0] value, input int k);
        case (signal)
            S_EN:     return value ? "en_start" : "en_end";
            S_BUSY:   return value ? "busy_start" : "busy_end";
            S_DONE:   return value ? "done_last_bit" : "done_until_start";
            S_RNG:    return "range_sampled";
            S_YRST:   return value ? "reset_start" : "reset_cycles";
            S_SPLIT:  return value ? "split_start" : "split_until_sel";
            S_COMP:   return value ? (k == 0 ? "comp_preset" : "comp_after_reset") : "comp_cycles";
            S_CHOP:   return value ? "chop_second_half" : "chop_until_sel";
            S_STROBE: return value ? "strobe_edge" : "strobe_drop";
            S_SEL:    return value ? "gap_then_sel" : "comparison_cycles";
            default:  return "key_sample";
        endcase
    endfunction

    task automatic clear_log();
        for (int s = 0; s < SIGNALS; s++) begin
            ev_count[s]  = 0;
            exp_count[s] = 0;
        end
    endtask

    task automatic log_event(input int signal, input logic [15:0] value);
        int n;
        n = ev_count[signal];
        if (n < MAX_EVENTS) begin
            ev_half[signal][n]    = edges - start_edge;
            ev_value[signal][n]   = value;
            ev_on_edge[signal][n] = ($realtime == edge_time);
        end
        ev_count[signal] = n + 1;
    endtask

    always @(EN)     log_event(S_EN, {15'd0, EN});
    always @(BUSY)   log_event(S_BUSY, {15'd0, BUSY});
    always @(DONE)   log_event(S_DONE, {15'd0, DONE});
    always @(RNG)    log_event(S_RNG, {15'd0, RNG});
    always @(YRST)   log_event(S_YRST, {15'd0, YRST});
    always @(SPLIT)  log_event(S_SPLIT, {15'd0, SPLIT});
    always @(COMP)   log_event(S_COMP, {15'd0, COMP});
    always @(CHOP)   log_event(S_CHOP, {15'd0, CHOP});
    always @(STROBE) log_event(S_STROBE, {15'd0, STROBE});
    always @(SEL)    log_event(S_SEL, SEL);
    always @(KEY)    log_event(S_KEY, KEY);

    task automatic expect_event(input int signal, input int half, input logic [15:0] value, input int k);
        int n;
        n = exp_count[signal];
        if (n < MAX_EVENTS) begin
            exp_half[signal][n]  = half;
            exp_value[signal][n] = value;
            exp_bit[signal][n]   = k;
        end
        exp_count[signal] = n + 1;
    endtask

    task automatic compare_log(input int signal, input string label);
        int n;
        string name;
        n = (ev_count[signal] > exp_count[signal]) ? ev_count[signal] : exp_count[signal];
        check(ev_count[signal] == exp_count[signal], $sformatf("%s_edges", signal_name(signal)),
              $sformatf("%s: %0d changes, expected %0d", label, ev_count[signal], exp_count[signal]));
        for (int i = 0; i < n && i < MAX_EVENTS; i++) begin
            if (i < exp_count[signal]) begin
                name = edge_name(signal, exp_value[signal][i], exp_bit[signal][i]);
                if (i < ev_count[signal])
                    check(ev_half[signal][i] == exp_half[signal][i] && ev_value[signal][i] === exp_value[signal][i],
                          name, $sformatf("%s, bit %0d: %s to %0h at half cycle %0d, expected %0h at %0d", label,
                                          exp_bit[signal][i], signal_name(signal), ev_value[signal][i],
                                          ev_half[signal][i], exp_value[signal][i], exp_half[signal][i]));
                else
                    check(1'b0, name, $sformatf("%s, bit %0d: %s never went to %0h (half cycle %0d)", label,
                                                exp_bit[signal][i], signal_name(signal), exp_value[signal][i],
                                                exp_half[signal][i]));
            end else begin
                check(1'b0, $sformatf("%s_extra", signal_name(signal)),
                      $sformatf("%s: %s to %0h at half cycle %0d", label, signal_name(signal),
                                ev_value[signal][i], ev_half[signal][i]));
            end
            if (i < ev_count[signal])
                check(ev_on_edge[signal][i], $sformatf("%s_on_clock_edge", signal_name(signal)),
                      $sformatf("%s: %s changed between clock edges near half cycle %0d", label,
                                signal_name(signal), ev_half[signal][i]));
        end
    endtask

    // PLANTED PAIR OFFSETS
    // Both signs, a few millivolts to tens of millivolts, and some within microvolts of the residual.
    function automatic real base_offset(input int k);
        case (k)
            0:  return 60.0e-3;
            1:  return -60.0e-3;
            2:  return 1.5e-3;
            3:  return -1.5e-3;
            4:  return RESIDUAL + 1.0e-6;
            5:  return RESIDUAL - 1.0e-6;
            6:  return 0.1e-3;
            7:  return -0.3e-3;
            8:  return 20.0e-3;
            9:  return -20.0e-3;
            10: return 5.0e-3;
            11: return -5.0e-3;
            12: return 0.4e-3;
            13: return -10.0e-3;
            14: return 35.0e-3;
            default: return RESIDUAL + 2.0e-6;
        endcase
    endfunction

    // second set: reversed and negated, so that every bit near the residual changes side
    function automatic real offset(input int set, input int k);
        return (set == 0) ? base_offset(k) : -base_offset(15 - k);
    endfunction

    logic [15:0] planted_key;

    task automatic plant(input int set);
        for (int k = 0; k < 16; k++) begin
            model.pair_offset[k] = offset(set, k);
            planted_key[k]       = (offset(set, k) < RESIDUAL);   // a pair below the residual reads 1
        end
    endtask

    // READ STATE
    bit          reading = 1'b0;
    bit          fast_now;
    int          set_now;
    int          reads   = 0;
    int          strobes = 0;
    logic [15:0] decided;       // the model's BIT at each STROBE
    logic        done_before, rng_before;
    logic [15:0] key_before;

    // figures of the first plain read in each range
    real read_fast_us    = -1.0;
    real first_bit_lp_us = -1.0;
    real bit_lp_us       = -1.0;

    // DECISIONS
    always @(posedge STROBE) begin
        if (reading) begin
            #1;
            if (strobes < 16) begin
                decided[strobes] = BIT;
                check(SEL === (16'd1 << strobes), "strobe_sel",
                      $sformatf("STROBE %0d came with SEL %h", strobes, SEL));
                check(BIT === ((model.pair_offset[strobes] - model.residual) < 0.0), "model_decision",
                      $sformatf("bit %0d: BIT %b for offset %g V and residual %g V", strobes, BIT,
                                model.pair_offset[strobes], model.residual));
            end
            strobes = strobes + 1;
        end
    end

    // SAMPLES
    // Levels are sampled a quarter of a half cycle after every edge, away from the drivers' own times.
    bit sampling = 1'b0;

    always @(CLK) begin
        if (sampling) begin
            #(half_period / 4);
            sample_levels();
        end
    end

    task automatic sample_levels();
        logic [15:0] expected;
        int h;
        check(^{EN, RNG, SEL, SPLIT, CHOP, YRST, COMP, STROBE, KEY, DONE, BUSY} !== 1'bx, "outputs_known",
              $sformatf("an output is unknown at %.1f ns", $realtime));
        check(EN === BUSY, "en_busy", $sformatf("EN %b and BUSY %b at %.1f ns", EN, BUSY, $realtime));
        if (reading) begin
            h = edges - start_edge;
            expected = 16'h0000;
            for (int k = 0; k < 16; k++)
                if (bit_start[k + 1] <= h) expected[k] = decided[k];
            check(KEY === expected, "key_bits",
                  $sformatf("half cycle %0d: KEY %h, expected %h", h, KEY, expected));
        end
    endtask

    // READ
    function automatic string read_label(input bit fast);
        string range_name;
        range_name = "LP";
        if (fast) range_name = "fast";
        return $sformatf("%s read %0d", range_name, reads + 1);
    endfunction

    task automatic begin_read(input bit fast, input int set);
        fast_now = fast;
        set_now  = set;

        // clock for the range, changed while idle
        @(negedge CLK);
        half_period = fast ? FAST_HALF : LP_HALF;
        @(negedge CLK);
        #(half_period / 2);

        plant(set);
        plan_read(fast);
        done_before = DONE;
        rng_before  = RNG;
        key_before  = KEY;
        decided     = 16'h0000;
        strobes     = 0;
        clear_log();
        start_edge  = edges + 1;
        START       = 1'b1;
        RANGE       = fast;
        reading     = 1'b1;

        @(posedge CLK);
        #(half_period / 2);
        START = 1'b0;
    endtask

    // rising edges at which a disturbed read sees START again, with RANGE the other way
    function automatic bit extra_start(input int h);
        return h == 2 || h == yrst_fall[0] || h == sel_rise[0] || h == bit_start[1] ||
               h == chop_rise[3] || h == sel_rise[7] + 2 || h == bit_start[16];
    endfunction

    task automatic finish_read(input bit disturb);
        int h;
        int last;
        logic [15:0] key;
        string label;
        label = read_label(fast_now);

        // run to DONE, then stay idle for a few cycles
        last = bit_start[16] + 64;
        h    = edges - start_edge;
        while (DONE !== 1'b1 && h < last) begin
            @(CLK);
            #(half_period / 2);
            h = edges - start_edge;
            if (disturb) begin
                START = extra_start(h + 1);
                if (START) RANGE = ~fast_now;
            end
        end
        repeat (8) begin
            @(CLK);
            #(half_period / 2);
            START = 1'b0;
        end
        RANGE   = fast_now;
        reading = 1'b0;

        // expected edges
        expect_event(S_EN, 0, 16'd1, 0);
        expect_event(S_BUSY, 0, 16'd1, 0);
        if (done_before === 1'b1) expect_event(S_DONE, 0, 16'd0, 0);
        if (rng_before !== fast_now) expect_event(S_RNG, 0, {15'd0, fast_now}, 0);
        if (key_before !== 16'h0000) expect_event(S_KEY, 0, 16'h0000, 0);
        key = 16'h0000;
        for (int k = 0; k < 16; k++) begin
            expect_event(S_YRST, bit_start[k], 16'd1, k);
            expect_event(S_YRST, yrst_fall[k], 16'd0, k);
            expect_event(S_SPLIT, bit_start[k], 16'd1, k);
            expect_event(S_SPLIT, sel_rise[k], 16'd0, k);
            expect_event(S_COMP, (k == 0) ? 0 : yrst_fall[k], 16'd1, k);
            expect_event(S_COMP, comp_fall[k], 16'd0, k);
            expect_event(S_CHOP, chop_rise[k], 16'd1, k);
            expect_event(S_CHOP, sel_rise[k], 16'd0, k);
            expect_event(S_SEL, sel_rise[k], 16'd1 << k, k);
            expect_event(S_SEL, bit_start[k + 1], 16'd0, k);
            expect_event(S_STROBE, bit_start[k + 1] - 1, 16'd1, k);
            expect_event(S_STROBE, bit_start[k + 1], 16'd0, k);
            if (decided[k] === 1'b1) begin
                key[k] = 1'b1;
                expect_event(S_KEY, bit_start[k + 1], key, k);
            end
        end
        expect_event(S_EN, bit_start[16], 16'd0, 15);
        expect_event(S_BUSY, bit_start[16], 16'd0, 15);
        expect_event(S_DONE, bit_start[16], 16'd1, 15);
        for (int s = 0; s < SIGNALS; s++) compare_log(s, label);

        // key
        check(strobes == 16, "strobe_count", $sformatf("%s: %0d strobes", label, strobes));
        check(KEY === decided, "key_model", $sformatf("%s: KEY %h, the model decided %h", label, KEY, decided));
        check(KEY === planted_key, "key_planted", $sformatf("%s: KEY %h, planted %h", label, KEY, planted_key));
        check(DONE === 1'b1 && BUSY === 1'b0 && EN === 1'b0, "done_idle",
              $sformatf("%s: DONE %b BUSY %b EN %b after the read", label, DONE, BUSY, EN));

        reads = reads + 1;
    endtask

    // read time figures from the logged edges, in us
    function automatic real logged_us(input int signal, input logic [15:0] value, input int occurrence);
        int seen;
        seen = 0;
        for (int i = 0; i < ev_count[signal] && i < MAX_EVENTS; i++)
            if (ev_value[signal][i] === value) begin
                if (seen == occurrence) return ev_half[signal][i] * half_period * 1.0e-3;
                seen = seen + 1;
            end
        return -1.0;
    endfunction

    task automatic read_figures();
        real period_us;
        real previous;
        real now_us;
        if (fast_now && read_fast_us < 0.0) begin
            read_fast_us = logged_us(S_DONE, 16'd1, 0);
            check(read_fast_us > 0.0 && read_fast_us <= READ_LIMIT_US, "read_time_limit",
                  $sformatf("fast read took %.3f us", read_fast_us));
        end
        if (!fast_now && first_bit_lp_us < 0.0) begin
            first_bit_lp_us = logged_us(S_SEL, 16'd0, 0);
            previous  = first_bit_lp_us;
            bit_lp_us = 0.0;
            for (int k = 1; k < 16 && bit_lp_us >= 0.0; k++) begin
                now_us    = logged_us(S_SEL, 16'd0, k);
                period_us = now_us - previous;
                bit_lp_us = (now_us < 0.0) ? -1.0 : (period_us > bit_lp_us) ? period_us : bit_lp_us;
                previous  = now_us;
            end
            check(first_bit_lp_us > 0.0 && first_bit_lp_us <= BIT_LIMIT_US && bit_lp_us > 0.0 && bit_lp_us <= BIT_LIMIT_US,
                  "bit_time_limit", $sformatf("LP first bit %.3f us, later bits %.3f us", first_bit_lp_us, bit_lp_us));
        end
    endtask

    task automatic run_read(input bit fast, input int set, input bit disturb);
        begin_read(fast, set);
        finish_read(disturb);
        if (!disturb) read_figures();
    endtask

    // RESET IN EVERY PHASE
    localparam int P_RESET = 0, P_COMP = 1, P_GAP = 2, P_CMP = 3, P_STROBE = 4, P_IDLE = 5;

    function automatic string phase_name(input int phase);
        case (phase)
            P_RESET:  return "reset";
            P_COMP:   return "compensation";
            P_GAP:    return "gap";
            P_CMP:    return "comparison";
            P_STROBE: return "strobe";
            default:  return "idle";
        endcase
    endfunction

    task automatic reset_during(input bit fast, input int phase, input int k, input int set);
        int    target;
        bit    reached;
        string label;

        begin_read(fast, set);
        label = $sformatf("%s, %s of bit %0d", read_label(fast), phase_name(phase), k);
        case (phase)
            P_RESET:  target = bit_start[k] + reset_cycles(fast, k);
            P_COMP:   target = chop_rise[k];
            P_GAP:    target = comp_fall[k];
            P_CMP:    target = sel_rise[k] + 1;
            P_STROBE: target = bit_start[k + 1] - 1;
            default:  target = bit_start[16] + 4;
        endcase
        if (phase == P_IDLE) begin
            label = $sformatf("%s, idle after the read", read_label(fast));
            finish_read(1'b0);
            @(CLK);
        end else begin
            while (edges - start_edge < target) @(CLK);
            reading = 1'b0;
        end
        #(half_period / 2);

        // the phase must be under way
        case (phase)
            P_RESET:  reached = YRST === 1'b1 && SPLIT === 1'b1 && COMP === (k == 0) && SEL === 16'h0000;
            P_COMP:   reached = COMP === 1'b1 && CHOP === 1'b1 && YRST === 1'b0 && SEL === 16'h0000;
            P_GAP:    reached = COMP === 1'b0 && SPLIT === 1'b1 && SEL === 16'h0000;
            P_CMP:    reached = SEL === (16'd1 << k) && STROBE === 1'b0;
            P_STROBE: reached = SEL === (16'd1 << k) && STROBE === 1'b1;
            default:  reached = DONE === 1'b1 && BUSY === 1'b0;
        endcase
        check(reached, "reset_phase_reached", label);

        RST_N = 1'b0;
        #1;
        check({EN, SEL, SPLIT, CHOP, YRST, COMP, STROBE, BUSY, DONE} === 24'd0,
              $sformatf("reset_in_%s", phase_name(phase)),
              $sformatf("%s: EN %b SEL %h SPLIT %b CHOP %b YRST %b COMP %b STROBE %b BUSY %b DONE %b", label,
                        EN, SEL, SPLIT, CHOP, YRST, COMP, STROBE, BUSY, DONE));

        // nothing moves while RST_N is held low with the clock running
        clear_log();
        start_edge = edges;
        repeat (6) @(CLK);
        #(half_period / 2);
        RST_N = 1'b1;
        repeat (4) @(CLK);
        for (int s = 0; s < SIGNALS; s++)
            check(ev_count[s] == 0, "reset_hold", $sformatf("%s: %s changed %0d times in and after the reset",
                                                           label, signal_name(s), ev_count[s]));
    endtask

    // WATCHDOG
    always @(CLK) begin
        if (edges > EDGE_LIMIT) begin
            check(1'b0, "watchdog", $sformatf("bench still running after %0d clock edges", EDGE_LIMIT));
            summary();
        end
    end

    task automatic summary();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reads = %0d", reads);
        $display("read_fast_us = %.3f", read_fast_us);
        $display("first_bit_lp_us = %.3f", first_bit_lp_us);
        $display("bit_lp_us = %.3f", bit_lp_us);
        $display("seq_bench finished");
        $finish(0);
    endtask

    // SEQUENCE
    initial begin
        clear_log();
        repeat (4) @(CLK);
        #(half_period / 2);
        RST_N = 1'b1;
        sampling = 1'b1;
        repeat (4) @(CLK);

        // plain reads, the range changing between them
        run_read(1'b1, 0, 1'b0);
        run_read(1'b0, 1, 1'b0);
        run_read(1'b0, 0, 1'b0);
        run_read(1'b1, 1, 1'b0);

        // START pulses with RANGE the other way during a read
        run_read(1'b1, 0, 1'b1);
        run_read(1'b0, 1, 1'b1);

        // RST_N in every phase, each followed by a plain read
        for (int fast = 1; fast >= 0; fast--) begin
            for (int phase = P_RESET; phase <= P_STROBE; phase++) begin
                reset_during(fast[0], phase, 0, phase % 2);
                run_read(fast[0], (phase + 1) % 2, 1'b0);
                reset_during(fast[0], phase, 5, (phase + 1) % 2);
                run_read(fast[0], phase % 2, 1'b0);
            end
            reset_during(fast[0], P_IDLE, 0, 0);
            run_read(fast[0], 1, 1'b0);
        end

        summary();
    end

endmodule
