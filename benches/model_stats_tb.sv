// Keys of many mismatch samples read by puf_seq around puf_model, for the key statistics.

`timescale 1ns / 1ps

module model_stats_tb #(
    parameter int  KEYS        = 2000,
    parameter int  SEED        = 7,
    parameter real SIGMA_PAIR  = 78.0e-3,  // V, pair offset sigma
    parameter real NOISE_RMS   = 0.0,
    parameter real V_SPLIT     = 0.0,
    parameter real R_AUX       = 0.2,
    parameter real C_HOLD      = 1.0e-12,
    parameter real Q_INJ       = 0.0,
    parameter real V_SHARE     = 0.0,
    parameter real I_LEAK_UP   = 0.0,
    parameter real I_LEAK_DOWN = 0.0,
    parameter real TAU_LOOP    = 2.4e-6,
    parameter real K_RESET     = 0.0,
    parameter real V_RAIL      = 0.8,
    parameter real VREF_MOVE   = 0.0,
    parameter real V_KICK      = 0.0,
    parameter real GAIN        = 300.0
);

    localparam real PERIOD_NS = 1000.0;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic        en, rng, split, chop, yrst, comp, strobe, done, busy, bit_out;
    logic [15:0] sel, key;
    int          seed_state = SEED;
    int          near = 0;              // bits within three noise sigmas of their balance
    int          bit_index = 0;

    puf_seq u_seq (
        .CLK(clk), .RST_N(rst_n), .START(start), .RANGE(1'b1), .BIT(bit_out),
        .EN(en), .RNG(rng), .SEL(sel), .SPLIT(split), .CHOP(chop), .YRST(yrst),
        .COMP(comp), .STROBE(strobe), .KEY(key), .DONE(done), .BUSY(busy)
    );

    puf_model #(
        .V_SPLIT(V_SPLIT), .R_AUX(R_AUX), .C_HOLD(C_HOLD), .Q_INJ(Q_INJ), .V_SHARE(V_SHARE),
        .I_LEAK_UP(I_LEAK_UP), .I_LEAK_DOWN(I_LEAK_DOWN), .TAU_LOOP(TAU_LOOP), .K_RESET(K_RESET),
        .V_RAIL(V_RAIL), .VREF_MOVE(VREF_MOVE), .V_KICK(V_KICK), .GAIN(GAIN), .NOISE_RMS(NOISE_RMS),
        .SEED(SEED + 1)
    ) u_model (
        .EN(en), .RNG(rng), .SEL(sel), .SPLIT(split), .CHOP(chop), .YRST(yrst),
        .COMP(comp), .STROBE(strobe), .BIT(bit_out)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // MARGIN OF EACH BIT
    always @(posedge strobe) begin
        #1;
        for (int k = 0; k < 16; k++) begin
            if (sel[k]) begin
                real margin;
                margin = u_model.pair_offset[k] - u_model.residual;
                if (margin < 3.0 * NOISE_RMS && margin > -3.0 * NOISE_RMS) near++;
            end
        end
        bit_index++;
    end

    initial begin
        #(2.2 * PERIOD_NS) rst_n = 1'b1;
        for (int sample = 0; sample < KEYS; sample++) begin
            for (int k = 0; k < 16; k++)
                u_model.pair_offset[k] = SIGMA_PAIR * $dist_normal(seed_state, 0, 1000000) / 1.0e6;
            @(posedge clk);
            #(PERIOD_NS / 4.0) start = 1'b1;
            @(posedge clk);
            #(PERIOD_NS / 4.0) start = 1'b0;
            @(posedge done);
            $display("key = %04h", key);
        end
        $display("bits = %0d", bit_index);
        $display("near_bits = %0d", near);
        $finish;
    end

endmodule
