// Wrapper of puf_seq for ngspice d_cosim.

module puf_seq_cosim (
    input  wire [5:0]  d_in,   // vlnggen reorders separate ports
    output wire [31:0] d_out
);

    // INPUTS
    wire        clk   = d_in[5];
    wire        rst_n = d_in[4];
    wire        start = d_in[3];
    wire        range = d_in[2];
    wire        bitin = d_in[1];
    wire        ksel  = d_in[0];

    // SEQUENCER
    wire        en, rng, split, chop, yrst, comp, strobe, done;
    wire        busy_unused;  // BUSY is not brought out
    wire [15:0] sel, key;

    puf_seq u_seq (
        .CLK(clk), .RST_N(rst_n), .START(start), .RANGE(range), .BIT(bitin),
        .EN(en), .RNG(rng), .SEL(sel), .SPLIT(split), .CHOP(chop), .YRST(yrst),
        .COMP(comp), .STROBE(strobe), .KEY(key), .DONE(done), .BUSY(busy_unused)
    );

    // vlnggen addresses bits with (1 << i) on an int, so a vector wider than
    // 32 bits is read wrongly. KEY is therefore read a byte at a time by KSEL,
    // and BUSY, which the macro does not use, leaves its place to CHOP.
    assign d_out = {en, rng, split, yrst, comp, strobe, done, chop,
                    sel, (ksel ? key[15:8] : key[7:0])};

    /* verilator lint_off UNUSEDSIGNAL */
    wire unused = busy_unused;
    /* verilator lint_on UNUSEDSIGNAL */
endmodule
