// Real-number model of the puf16 macro: each bit is the sign of its pair's offset less the residual, plus noise.

`timescale 1ns / 1ps

module puf_model #(
    // SAMPLE TERMS, from the sample's own block benches
    parameter real V_LOAD      = 0.0,      // V at the input, load offset with the loop open, aux part removed
    parameter real V_AUX       = 0.0,      // V on VOFF, aux pair offset from the preset level
    parameter real V_SPLITTER  = 0.0,      // V at the input, half the split between the two balances
    parameter real Q_INJ       = 0.0,      // C onto C_hold as COMP falls
    parameter real C_HOLD      = 1.0e-12,  // F
    // SYSTEMATIC TERMS, from the run without mismatch
    parameter real R_AUX       = 0.2,      // gm_aux / gm_in
    parameter real TAU_LOOP    = 2.4e-6,   // s, loop time constant on C_hold alone
    parameter real TAU_STRAIGHT = 4.8e-6,  // s, loop time constant with both capacitors
    parameter real W_SHARE     = 0.5,      // second capacitor's share of the charge on the two
    parameter real V_SHARE     = 0.0,      // V on VOFF at SEL beyond the charge average
    parameter real I_LEAK_UP   = 0.0,      // A into VOFF while VY sits high
    parameter real I_LEAK_DOWN = 0.0,      // A into VOFF while VY sits low
    parameter real K_RESET     = 0.0,      // share of VY - VREF that the VY reset leaves on VOFF
    parameter real V_RAIL      = 0.8,      // V, VY's swing from VREF at the end of a comparison
    parameter real VREF_MOVE   = 0.0,      // V, VREF's move from COMP falling to STROBE
    parameter real V_KICK      = 0.0,      // V on VY - VOFF, handover at SEL
    parameter real GAIN        = 300.0,    // VY - VOFF at STROBE per volt at the input
    parameter real V_SPLIT     = 0.0,      // V at the input, static error of every bit that the terms above leave
    parameter real V_LATER     = 0.0,      // V at the input, later bits' static error beyond V_SPLIT
    parameter real V_LATCH     = 0.0,      // V, latch offset behind the followers
    // NOISE
    parameter real NOISE_RMS   = 0.0,      // V at the input over one comparison
    parameter int  SEED        = 1
) (
    input  logic        EN,
    input  logic        RNG,
    input  logic [15:0] SEL,
    input  logic        SPLIT,
    input  logic        CHOP,
    input  logic        YRST,
    input  logic        COMP,
    input  logic        STROBE,
    output logic        BIT
);

    // SAMPLE AND PAIR TERMS
    // the parameters set a single sample, and a testbench may set another one before EN rises;
    // pair_offset is the gate difference that balances pair k with an ideal load, first device minus
    // second, and op_term is the change of the load's balance from the splitter to pair k set equal
    real load_offset, aux_offset, split_error, hold_charge;
    real pair_offset [16];
    real op_term     [16];

    // LOOP BALANCE
    // VOFF at which the loop balances with each tail, from the preset level
    function automatic real target_straight();
        return aux_offset + load_offset / R_AUX;
    endfunction

    function automatic real target_crossed();
        return target_straight() - 2.0 * split_error / R_AUX;
    endfunction

    function automatic real target_pair(int k);
        return 0.5 * (target_straight() + target_crossed()) + op_term[k] / R_AUX;
    endfunction

    // LOOP STATE
    real    voff;           // V, VOFF from the preset level
    real    va;             // V, second hold capacitor from the preset level
    real    balance;        // V, VOFF at which the present tail balances the load
    real    leak;           // A into C_hold
    real    held_area;      // V s, VOFF against the balance from COMP falling
    real    swing;          // VY's expected swing from VREF at STROBE
    real    residual;       // last bit's residual at the input
    real    noise;          // last bit's noise at the input
    real    t_mark;         // s, last update of the state
    real    t_open;         // s, COMP falling
    real    t_select;       // s, SEL rising
    logic   closed;         // loop closed since the last update
    logic   held;           // hold gate open since the last update
    logic   joined;         // second capacitor on VOFF
    logic   first_bit;
    int     selected;
    int     seed_state;

    initial begin
        for (int k = 0; k < 16; k++) begin
            pair_offset[k] = 0.0;
            op_term[k]     = 0.0;
        end
        load_offset = V_LOAD;
        aux_offset  = V_AUX;
        split_error = V_SPLITTER;
        hold_charge = Q_INJ;
        seed_state = SEED;
        voff       = 0.0;
        va         = 0.0;
        balance    = 0.0;
        leak       = 0.0;
        held_area  = 0.0;
        swing      = 0.0;
        residual   = 0.0;
        noise      = 0.0;
        t_mark     = 0.0;
        t_open     = 0.0;
        t_select   = 0.0;
        closed     = 1'b0;
        held       = 1'b0;
        joined     = 1'b1;
        first_bit  = 1'b1;
        selected   = 0;
        BIT        = 1'b0;
    end

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // STATE UPDATE
    // the closed loop pulls VOFF towards its balance, with both capacitors while they are joined;
    // the open gate holds VOFF, which leaks, and the error against the balance is integrated
    task automatic advance();
        real dt, tau;
        dt = now_s() - t_mark;
        if (closed) begin
            tau  = joined ? TAU_STRAIGHT : TAU_LOOP;
            voff = balance + (voff - balance) * $exp(-dt / tau);
        end else if (held) begin
            held_area = held_area + (voff - balance + 0.5 * leak / C_HOLD * dt) * dt;
            voff      = voff + leak / C_HOLD * dt;
        end
        if (joined) va = voff;
        t_mark = now_s();
    endtask

    // the state after an edge holds until the next one
    task automatic capture();
        closed = COMP && !YRST && EN;
        held   = !COMP && EN;
    endtask

    // POWER-DOWN AND PRESET
    always @(EN) begin
        advance();
        voff      = 0.0;
        va        = 0.0;
        leak      = 0.0;
        balance   = target_straight();
        joined    = 1'b1;
        first_bit = 1'b1;
        if (!EN) BIT = 1'b0;
        capture();
    end

    // the first reset joins VOFF to VY, which the reset holds at the preset level
    always @(posedge COMP) begin
        advance();
        if (YRST) voff = 0.0;
        leak = 0.0;
        capture();
    end

    always @(CHOP) begin
        advance();
        if (!CHOP && !joined) begin
            // the second capacitor rejoins VOFF and their charges average
            voff   = (1.0 - W_SHARE) * voff + W_SHARE * va + V_SHARE;
            va     = voff;
            joined = 1'b1;
        end else if (CHOP) begin
            joined = 1'b0;
        end
        if (SEL == 16'h0000) balance = CHOP ? target_crossed() : target_straight();
        capture();
    end

    always @(YRST) begin
        advance();
        // the reset shares VY's swing with VOFF through the open gate's capacitance
        if (YRST && !COMP && EN) voff = voff + K_RESET * (BIT ? V_RAIL : -V_RAIL);
        capture();
    end

    always @(negedge COMP) begin
        advance();
        voff      = voff + hold_charge / C_HOLD;
        t_open    = now_s();
        held_area = 0.0;
        capture();
    end

    // HANDOVER
    always @(SEL) begin
        advance();
        if (SEL != 16'h0000) begin
            for (int k = 0; k < 16; k++) if (SEL[k]) selected = k;
            t_select = now_s();
            balance  = target_pair(selected);
            // VY leaves VREF towards the rail of the bit being read, and the gate leaks towards it;
            // a pair near its balance keeps VY near VREF and leaks nothing
            swing = GAIN * (R_AUX * (balance - voff) + (V_SPLIT + (first_bit ? 0.0 : V_LATER))
                            - pair_offset[selected]);
            if (swing > V_RAIL) leak = I_LEAK_UP;
            else if (swing < -V_RAIL) leak = I_LEAK_DOWN;
            else leak = (swing > 0.0 ? I_LEAK_UP : -I_LEAK_DOWN) * swing / V_RAIL;
        end else begin
            leak    = 0.0;
            balance = CHOP ? target_crossed() : target_straight();
        end
        capture();
    end

    // DECISION
    always @(posedge STROBE) begin
        real t_int;
        advance();
        t_int    = now_s() - t_select;
        // a higher VOFF draws more from X2 through the aux pair, which acts as a negative input
        residual = (V_SPLIT + (first_bit ? 0.0 : V_LATER))
                 - R_AUX * (held_area - VREF_MOVE * (now_s() - t_open)) / t_int
                 + V_KICK / GAIN
                 + V_LATCH / GAIN;
        noise    = NOISE_RMS * $dist_normal(seed_state, 0, 1000000) / 1.0e6;
        first_bit = 1'b0;
        // a pair whose first device has the higher threshold reads as 0
        BIT      = (pair_offset[selected] - residual + noise) < 0.0;
    end

endmodule
