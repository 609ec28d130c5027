// Reset test of puf_seq with unknown and toggling inputs.

`timescale 1ns / 1ps

module seq_reset;

    localparam real HALF        = 500.0;    // ns, 1 MHz
    localparam int  OUTPUT_BITS = 41;
    localparam int  SEED        = 20261223;

    // SIGNALS
    logic        CLK   = 1'b0;
    logic        RST_N = 1'bx;
    logic        START = 1'bx;
    logic        RANGE = 1'bx;
    logic        BIT   = 1'bx;
    wire         EN, RNG, SPLIT, CHOP, YRST, COMP, STROBE, DONE, BUSY;
    wire  [15:0] SEL, KEY;

    puf_seq dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .RANGE(RANGE), .BIT(BIT),
        .EN(EN), .RNG(RNG), .SEL(SEL), .SPLIT(SPLIT), .CHOP(CHOP), .YRST(YRST),
        .COMP(COMP), .STROBE(STROBE), .KEY(KEY), .DONE(DONE), .BUSY(BUSY)
    );

    wire [OUTPUT_BITS-1:0] outputs = {EN, RNG, SEL, SPLIT, CHOP, YRST, COMP, STROBE, KEY, DONE, BUSY};

    always #(HALF) CLK = ~CLK;

    // SAMPLES
    int                   seed    = SEED;
    int                   samples = 0;
    logic [OUTPUT_BITS-1:0] unknown = '0;   // output bits found unknown at least once

    function automatic string output_name(input int i);
        if (i == 40) return "EN";
        if (i == 39) return "RNG";
        if (i >= 23) return $sformatf("SEL[%0d]", i - 23);
        if (i == 22) return "SPLIT";
        if (i == 21) return "CHOP";
        if (i == 20) return "YRST";
        if (i == 19) return "COMP";
        if (i == 18) return "STROBE";
        if (i >= 2)  return $sformatf("KEY[%0d]", i - 2);
        if (i == 1)  return "DONE";
        return "BUSY";
    endfunction

    task automatic sample(input string when);
        samples = samples + 1;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("FAIL unknown %s %s at %.1f ns", output_name(i), when, $realtime);
            end
        end
    endtask

    function automatic logic any_level();
        case ($unsigned($random(seed)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic known_level();
        return $random(seed) & 1;
    endfunction

    // hold RST_N low for a number of half cycles, inputs at any level, sampling in each half
    task automatic hold_reset(input int halves, input string when);
        for (int i = 0; i < halves; i++) begin
            START = any_level();
            RANGE = any_level();
            BIT   = any_level();
            #(HALF / 4);
            sample(when);
            #(HALF * 3 / 4);
        end
    endtask

    // SEQUENCE
    initial begin
        // RST_N falls before the first clock edge, because an edge with the state unknown takes the
        // case default in simulation and would clear registers that the reset itself leaves unknown
        #(HALF / 2);
        RST_N = 1'b0;
        #1;
        sample("as RST_N falls at power-up");
        hold_reset(40, "while RST_N is low at power-up");

        // released with START low, the other inputs still toggling
        START = 1'b0;
        RST_N = 1'b1;
        for (int i = 0; i < 40; i++) begin
            RANGE = any_level();
            BIT   = any_level();
            #(HALF / 4);
            sample("in idle after RST_N rises");
            #(HALF * 3 / 4);
        end

        // a fast read with START and RANGE unknown after the START edge; BIT known
        @(negedge CLK);
        #(HALF / 2);
        START = 1'b1;
        RANGE = 1'b1;
        @(posedge CLK);
        #(HALF / 2);
        for (int i = 0; i < 400; i++) begin
            START = any_level();
            RANGE = any_level();
            BIT   = known_level();
            #(HALF / 4);
            sample("in a read with START and RANGE unknown");
            #(HALF * 3 / 4);
        end

        // reset in the middle of the read, inputs unknown again
        RST_N = 1'b0;
        #1;
        sample("as RST_N falls during a read");
        hold_reset(20, "while RST_N is low after a read");
        START = 1'b0;
        RST_N = 1'b1;
        repeat (20) begin
            #(HALF / 4);
            sample("in idle after the second reset");
            #(HALF * 3 / 4);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("seq_reset finished");
        $finish(0);
    end

endmodule
