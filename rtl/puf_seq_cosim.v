// puf_seq_cosim: wrapper of puf_seq for ngspice's d_cosim (Verilator via
// `ngspice vlnggen`). One input vector and one output vector, because
// vlnggen reorders separate ports. d_cosim maps an instance's node list
// onto a vector most significant bit first, so the nodes are listed in the
// order of the concatenations below:
//
//   adut [clk rst_n start range bit ksel]
//   +    [en rng split yrst comp strobe done busy
//   +     sel15 sel14 ... sel0 kb7 kb6 ... kb0] seq
//
// Both vectors stay within 32 bits: the installed vlnggen shim addresses
// bits with (1 << i) on an int, which is wrong above bit 31. KEY[15:0] is
// therefore read as a byte KB[7:0] = KSEL ? KEY[15:8] : KEY[7:0]; a bench
// that reconstructs the key from BIT ties KSEL low and leaves kb7..kb0 open.

module puf_seq_cosim (
    input  wire [5:0]  d_in,
    output wire [31:0] d_out
);
    wire        clk   = d_in[5];
    wire        rst_n = d_in[4];
    wire        start = d_in[3];
    wire        range = d_in[2];
    wire        bitin = d_in[1];
    wire        ksel  = d_in[0];

    wire        en, rng, split, yrst, comp, strobe, done, busy;
    wire [15:0] sel, key;

    puf_seq u_seq (
        .CLK(clk), .RST_N(rst_n), .START(start), .RANGE(range), .BIT(bitin),
        .EN(en), .RNG(rng), .SEL(sel), .SPLIT(split), .YRST(yrst),
        .COMP(comp), .STROBE(strobe), .KEY(key), .DONE(done), .BUSY(busy)
    );

    assign d_out = {en, rng, split, yrst, comp, strobe, done, busy,
                    sel, (ksel ? key[15:8] : key[7:0])};
endmodule
