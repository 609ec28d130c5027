// Bit 0 and bit 1 of one read by puf_seq around puf_model, printing the model's residual at each STROBE.

`timescale 1ns / 1ps

module model_tb #(
    parameter int  FAST           = 1,
    parameter real OP0            = 0.0,  // V, operating-point terms of pairs 0 and 1
    parameter real OP1            = 0.0,
    parameter real V_LOAD         = 0.0,
    parameter real V_AUX          = 0.0,
    parameter real V_SPLITTER     = 0.0,
    parameter real Q_INJ          = 0.0,
    parameter real C_HOLD         = 1.0e-12,
    parameter real R_AUX          = 0.2,
    parameter real TAU_LOOP       = 2.4e-6,
    parameter real TAU_STRAIGHT   = 4.8e-6,
    parameter real W_SHARE        = 0.5,
    parameter real V_SHARE        = 0.0,
    parameter real I_LEAK_UP      = 0.0,
    parameter real I_LEAK_DOWN    = 0.0,
    parameter real K_RESET        = 0.0,
    parameter real V_RAIL         = 0.8,
    parameter real VREF_MOVE      = 0.0,
    parameter real V_KICK         = 0.0,
    parameter real GAIN           = 300.0,
    parameter real V_SPLIT        = 0.0,
    parameter real V_LATER        = 0.0
);

    localparam real PERIOD_NS = FAST ? 1000.0 : 1.0e9 / 32768.0;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic        en, rng, split, chop, yrst, comp, strobe, done, busy, bit_out;
    logic [15:0] sel, key;
    int          strobes = 0;

    puf_seq u_seq (
        .CLK(clk), .RST_N(rst_n), .START(start), .RANGE(FAST[0]), .BIT(bit_out),
        .EN(en), .RNG(rng), .SEL(sel), .SPLIT(split), .CHOP(chop), .YRST(yrst),
        .COMP(comp), .STROBE(strobe), .KEY(key), .DONE(done), .BUSY(busy)
    );

    puf_model #(
        .V_LOAD(V_LOAD), .V_AUX(V_AUX), .V_SPLITTER(V_SPLITTER), .Q_INJ(Q_INJ), .C_HOLD(C_HOLD),
        .R_AUX(R_AUX), .TAU_LOOP(TAU_LOOP), .TAU_STRAIGHT(TAU_STRAIGHT), .W_SHARE(W_SHARE), .V_SHARE(V_SHARE),
        .I_LEAK_UP(I_LEAK_UP), .I_LEAK_DOWN(I_LEAK_DOWN),
        .K_RESET(K_RESET), .V_RAIL(V_RAIL), .VREF_MOVE(VREF_MOVE), .V_KICK(V_KICK), .GAIN(GAIN),
        .V_SPLIT(V_SPLIT), .V_LATER(V_LATER)
    ) u_model (
        .EN(en), .RNG(rng), .SEL(sel), .SPLIT(split), .CHOP(chop), .YRST(yrst),
        .COMP(comp), .STROBE(strobe), .BIT(bit_out)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // RESIDUAL AT EACH STROBE
    // the model decides on the rising edge, so the print waits for its update
    always @(posedge strobe) begin
        #1;
        $display("residual_bit%0d = %.9e", strobes, u_model.residual);
        $display("bit%0d = %0d", strobes, bit_out);
        strobes++;
        if (strobes == 2) $finish;
    end

    // PAIR OFFSETS
    // +pair0=V and +pair1=V set the pairs' offsets, zero where not given
    initial begin
        real offset;
        #1;
        if ($value$plusargs("pair0=%f", offset)) u_model.pair_offset[0] = offset;
        if ($value$plusargs("pair1=%f", offset)) u_model.pair_offset[1] = offset;
        u_model.op_term[0] = OP0;
        u_model.op_term[1] = OP1;
        #(2.2 * PERIOD_NS) rst_n = 1'b1;
        @(posedge clk);
        #(PERIOD_NS / 4.0) start = 1'b1;
        @(posedge clk);
        #(PERIOD_NS / 4.0) start = 1'b0;
        #(100.0 * PERIOD_NS);
        $display("model_tb: the second STROBE never came");
        $fatal(1);
    end

endmodule
