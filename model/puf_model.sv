// Real-number model of the puf16 macro: each bit is the sign of its pair's offset less the residual, plus noise.

`timescale 1ns / 1ps

module puf_model #(
    // RESIDUAL TERMS, at the input unless named otherwise
    parameter real V_SPLIT    = 0.0,      // V, static error of the load in comparison, less the held part
    parameter real R_AUX      = 0.2,      // gm_aux / gm_in
    parameter real C_HOLD     = 1.0e-12,  // F
    parameter real Q_INJ      = 0.0,      // C onto C_hold as COMP falls
    parameter real V_SHARE    = 0.0,      // V on VOFF, charge share of the hold capacitors at SEL
    parameter real I_LEAK_UP  = 0.0,      // A into VOFF while VY sits high
    parameter real I_LEAK_DOWN = 0.0,     // A into VOFF while VY sits low
    parameter real TAU_LOOP   = 2.4e-6,   // s, compensation loop time constant
    parameter real V_PRESET   = 0.0,      // V on VOFF, preset error before the first bit
    parameter real K_RESET    = 0.0,      // share of VY - VREF that the VY reset leaves on VOFF
    parameter real V_RAIL     = 0.8,      // V, VY's swing from VREF at the end of a comparison
    parameter real VREF_MOVE  = 0.0,      // V, VREF's move from COMP falling to STROBE
    parameter real V_KICK     = 0.0,      // V on VY - VOFF, handover at SEL
    parameter real GAIN       = 300.0,    // VY - VOFF at STROBE per volt at the input
    parameter real V_LATCH    = 0.0,      // V, latch offset behind the followers
    // NOISE
    parameter real NOISE_RMS  = 0.0,      // V at the input over one comparison
    parameter int  SEED       = 1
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

    // PAIR OFFSETS
    // gate difference that balances pair k with an ideal load, first device minus second (about its
    // threshold difference); the bench or the key statistics set them
    real pair_offset [16];

    // LOOP STATE
    real    error;          // VOFF less the value that the last compensation converged to
    real    t_close;        // COMP rising
    real    t_open;         // COMP falling
    real    t_select;       // SEL rising
    real    leak;           // leakage now flowing into C_hold
    real    swing;          // VY's expected swing from VREF at STROBE
    real    residual;       // last bit's residual at the input
    real    noise;          // last bit's noise at the input
    real    held_area;      // integral of the held error from COMP falling, V s
    real    t_mark;         // time of the last update of held_area
    int     selected;
    int     seed_state;

    initial begin
        for (int k = 0; k < 16; k++) pair_offset[k] = 0.0;
        seed_state = SEED;
        error      = V_PRESET;
        leak       = 0.0;
        swing      = 0.0;
        residual   = 0.0;
        noise      = 0.0;
        held_area  = 0.0;
        t_close    = 0.0;
        t_open     = 0.0;
        t_select   = 0.0;
        t_mark     = 0.0;
        selected   = 0;
        BIT        = 1'b0;
    end

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // error and its integral advance with the leakage since the last update
    task automatic advance();
        real dt;
        dt = now_s() - t_mark;
        held_area = held_area + (error + 0.5 * leak / C_HOLD * dt) * dt;
        error     = error + leak / C_HOLD * dt;
        t_mark    = now_s();
    endtask

    // POWER-DOWN
    always @(negedge EN) begin
        error  = V_PRESET;
        leak   = 0.0;
        t_open = 0.0;
        BIT    = 1'b0;
    end

    // COMPENSATION
    always @(posedge COMP) begin
        advance();
        t_close = now_s();
        leak    = 0.0;
    end

    // the loop acts only once VY is released from its reset
    always @(negedge YRST) begin
        if (COMP) t_close = now_s();
    end

    always @(negedge COMP) begin
        // the loop pulls the error towards zero with its own time constant, then the gate injects
        error     = error * $exp(-(now_s() - t_close) / TAU_LOOP) + Q_INJ / C_HOLD;
        t_open    = now_s();
        t_mark    = t_open;
        held_area = 0.0;
    end

    // VY RESET
    // the reset shares VY's swing with VOFF through the open gate's capacitance
    always @(posedge YRST) begin
        if (EN && t_open > 0.0) begin
            advance();
            error = error + K_RESET * (BIT ? V_RAIL : -V_RAIL);
        end
    end

    // HANDOVER
    always @(SEL) begin
        if (SEL != 16'h0000) begin
            advance();
            for (int k = 0; k < 16; k++) if (SEL[k]) selected = k;
            t_select = now_s();
            error    = error + V_SHARE;
            // VY leaves VREF towards the rail of the bit being read, by the integration gain, and the
            // gate leaks towards it; a pair near its balance keeps VY near VREF and leaks nothing
            swing = GAIN * (V_SPLIT - pair_offset[selected]);
            if (swing > V_RAIL) leak = I_LEAK_UP;
            else if (swing < -V_RAIL) leak = I_LEAK_DOWN;
            else leak = (swing > 0.0 ? I_LEAK_UP : -I_LEAK_DOWN) * swing / V_RAIL;
        end
    end

    // DECISION
    always @(posedge STROBE) begin
        real t_int;
        advance();
        t_int    = now_s() - t_select;
        // a higher VOFF draws more from X2 through the aux pair, which acts as a negative input
        residual = V_SPLIT
                 - R_AUX * (held_area - VREF_MOVE * (now_s() - t_open)) / t_int
                 + V_KICK / GAIN
                 + V_LATCH / GAIN;
        noise    = NOISE_RMS * $dist_normal(seed_state, 0, 1000000) / 1.0e6;
        // a pair whose first device has the higher threshold reads as 0
        BIT      = (pair_offset[selected] - residual + noise) < 0.0;
    end

endmodule
