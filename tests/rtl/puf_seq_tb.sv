// puf_seq_tb: drives puf_seq from a stimulus file, one line per half clock
// cycle, and records every output just before the next clock edge.
// Half cycle i starts with a clock edge (rising for even i); its inputs
// change a quarter in; outputs are sampled three quarters in. The expected
// values come from tests/test_seq_rtl.py, which writes the stimulus.
// Stimulus line: rst_n start range bit (binary digits, no spaces).
`timescale 1ns/1ps
module puf_seq_tb;
    parameter string STIM = "stim.txt";
    parameter string OUTF = "out.txt";
    parameter int    NMAX = 20000;
    parameter int unsigned RFF = 16, RF = 1, CFF = 24, CF = 12, MF = 8;
    parameter int unsigned RFL = 2,  RL = 1, CFL = 4,  CL = 4,  ML = 2;

    logic        CLK = 1'b0, RST_N = 1'b0, START = 1'b0, RANGE = 1'b0, BIT = 1'b0;
    logic        EN, RNG, SPLIT, YRST, COMP, STROBE, DONE, BUSY;
    logic [15:0] SEL, KEY;
    logic [3:0]  stim [0:NMAX-1];
    integer      fd, i, n;

    puf_seq #(.R_FIRST_FAST(RFF), .R_FAST(RF), .C_FIRST_FAST(CFF), .C_FAST(CF),
              .M_FAST(MF), .R_FIRST_LP(RFL), .R_LP(RL), .C_FIRST_LP(CFL),
              .C_LP(CL), .M_LP(ML)) dut (.*);

    initial begin
        for (i = 0; i < NMAX; i = i + 1) stim[i] = 4'bxxxx;
        $readmemb(STIM, stim);
        n = 0;
        while (n < NMAX && stim[n] !== 4'bxxxx) n = n + 1;
        fd = $fopen(OUTF, "w");
        // before the first edge: inputs of line 0 applied, reset low
        {RST_N, START, RANGE, BIT} = stim[0];
        #75;
        $fwrite(fd, "%b %b %b %b %b %b %b %b %b %b %b\n",
                EN, RNG, SPLIT, YRST, COMP, STROBE, DONE, BUSY, SEL, KEY, 1'b0);
        for (i = 1; i < n; i = i + 1) begin
            #25 CLK = ~CLK;                  // edge of half cycle i
            #25 {RST_N, START, RANGE, BIT} = stim[i];
            #50 $fwrite(fd, "%b %b %b %b %b %b %b %b %b %b %b\n",
                        EN, RNG, SPLIT, YRST, COMP, STROBE, DONE, BUSY, SEL, KEY, CLK);
        end
        $fclose(fd);
        $finish;
    end
endmodule
