// Keys of many mismatch samples read by puf_seq around puf_model, for the key statistics.

`timescale 1ns / 1ps

module model_stats_tb #(
    parameter int  KEYS           = 2000,
    parameter int  SEED           = 7,
    parameter real NOISE_RMS      = 0.0,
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

    localparam real PERIOD_NS = 1000.0;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic        en, rng, split, chop, yrst, comp, strobe, done, busy, bit_out;
    logic [15:0] sel, key;
    int          near = 0;              // bits within three noise sigmas of their balance
    int          bit_index = 0;

    puf_seq u_seq (
        .CLK(clk), .RST_N(rst_n), .START(start), .RANGE(1'b1), .BIT(bit_out),
        .EN(en), .RNG(rng), .SEL(sel), .SPLIT(split), .CHOP(chop), .YRST(yrst),
        .COMP(comp), .STROBE(strobe), .KEY(key), .DONE(done), .BUSY(busy)
    );

    puf_model #(
        .C_HOLD(C_HOLD), .R_AUX(R_AUX), .TAU_LOOP(TAU_LOOP), .TAU_STRAIGHT(TAU_STRAIGHT), .W_SHARE(W_SHARE),
        .V_SHARE(V_SHARE),
        .I_LEAK_UP(I_LEAK_UP), .I_LEAK_DOWN(I_LEAK_DOWN), .K_RESET(K_RESET), .V_RAIL(V_RAIL),
        .VREF_MOVE(VREF_MOVE), .V_KICK(V_KICK), .GAIN(GAIN), .V_SPLIT(V_SPLIT), .V_LATER(V_LATER),
        .NOISE_RMS(NOISE_RMS), .SEED(SEED)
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

    // KEYS
    // each line of keys.txt holds one sample: its load, aux, splitter and hold terms, then the offset
    // and operating-point term of each pair
    initial begin
        int table_file, fields;
        real load, aux, splitter, charge, offset, term;
        table_file = $fopen("keys.txt", "r");
        if (table_file == 0) begin
            $display("model_stats_tb: no keys.txt");
            $fatal(1);
        end
        #(2.2 * PERIOD_NS) rst_n = 1'b1;
        for (int sample = 0; sample < KEYS; sample++) begin
            fields = $fscanf(table_file, "%f %f %f %f", load, aux, splitter, charge);
            if (fields != 4) begin
                $display("model_stats_tb: keys.txt ends at sample %0d", sample);
                $fatal(1);
            end
            u_model.load_offset = load;
            u_model.aux_offset  = aux;
            u_model.split_error = splitter;
            u_model.hold_charge = charge;
            for (int k = 0; k < 16; k++) begin
                fields = $fscanf(table_file, "%f %f", offset, term);
                if (fields != 2) begin
                    $display("model_stats_tb: keys.txt ends inside sample %0d", sample);
                    $fatal(1);
                end
                u_model.pair_offset[k] = offset;
                u_model.op_term[k]     = term;
            end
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
