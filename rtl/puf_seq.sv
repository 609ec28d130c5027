// Read sequencer and key register of puf16.

module puf_seq #(
    // FAST RANGE COUNTS
    parameter int unsigned R_FIRST_FAST = 16,
    parameter int unsigned R_FAST       = 1,
    parameter int unsigned C_FIRST_FAST = 24,
    parameter int unsigned C_FAST       = 12,
    parameter int unsigned M_FAST       = 8,
    // LOW-POWER RANGE COUNTS
    parameter int unsigned R_FIRST_LP   = 2,
    parameter int unsigned R_LP         = 1,
    parameter int unsigned C_FIRST_LP   = 4,
    parameter int unsigned C_LP         = 4,
    parameter int unsigned M_LP         = 2,
    parameter int unsigned CW           = 8   // counter width
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        RANGE,
    input  logic        BIT,
    output logic        EN,
    output logic        RNG,
    output logic [15:0] SEL,
    output logic        SPLIT,
    output logic        CHOP,
    output logic        YRST,
    output logic        COMP,
    output logic        STROBE,
    output logic [15:0] KEY,
    output logic        DONE,
    output logic        BUSY
);

    // COUNT CHECKS
    localparam int unsigned CMAX = (1 << CW);
    if (R_FIRST_FAST < 1 || R_FAST < 1 || C_FIRST_FAST < 1 || C_FAST < 1 ||
        M_FAST < 1 || R_FIRST_LP < 1 || R_LP < 1 || C_FIRST_LP < 1 ||
        C_LP < 1 || M_LP < 1) begin : g_count_min
        $error("puf_seq: every cycle count must be at least 1");
    end
    if (R_FIRST_FAST > CMAX || R_FAST > CMAX || C_FIRST_FAST > CMAX ||
        C_FAST > CMAX || M_FAST > CMAX || R_FIRST_LP > CMAX ||
        R_LP > CMAX || C_FIRST_LP > CMAX || C_LP > CMAX || M_LP > CMAX)
    begin : g_count_max
        $error("puf_seq: a cycle count does not fit CW bits");
    end

    // COUNTER LOADS
    localparam logic [CW-1:0] LRF_F = CW'(R_FIRST_FAST - 1);
    localparam logic [CW-1:0] LR_F  = CW'(R_FAST - 1);
    localparam logic [CW-1:0] LCF_F = CW'(C_FIRST_FAST - 1);
    localparam logic [CW-1:0] LC_F  = CW'(C_FAST - 1);
    localparam logic [CW-1:0] LM_F  = CW'(M_FAST - 1);
    localparam logic [CW-1:0] LRF_L = CW'(R_FIRST_LP - 1);
    localparam logic [CW-1:0] LR_L  = CW'(R_LP - 1);
    localparam logic [CW-1:0] LCF_L = CW'(C_FIRST_LP - 1);
    localparam logic [CW-1:0] LC_L  = CW'(C_LP - 1);
    localparam logic [CW-1:0] LM_L  = CW'(M_LP - 1);
    // counter values at which the crossed half of compensation begins
    localparam logic [CW-1:0] HCF_F = CW'(C_FIRST_FAST / 2);
    localparam logic [CW-1:0] HC_F  = CW'(C_FAST / 2);
    localparam logic [CW-1:0] HCF_L = CW'(C_FIRST_LP / 2);
    localparam logic [CW-1:0] HC_L  = CW'(C_LP / 2);

    // STATE
    typedef enum logic [2:0] {
        S_IDLE  = 3'd0,
        S_RESET = 3'd1,
        S_COMP  = 3'd2,
        S_GAP   = 3'd3,
        S_CMP   = 3'd4
    } state_t;

    state_t        state;
    logic [CW-1:0] cnt;      // cycles left, minus one
    logic [3:0]    bitk;     // bit being read
    logic          comp_p;   // COMP, rising-edge part
    logic          comp_n;   // COMP held over to the next falling edge
    logic          last_p;   // last comparison cycle
    logic          strobe_n; // STROBE, falling-edge part

    wire first = (bitk == 4'd0);
    wire [CW-1:0] ld_c = RNG ? (first ? LCF_F : LC_F) : (first ? LCF_L : LC_L);
    wire [CW-1:0] ld_m = RNG ? LM_F : LM_L;
    wire [CW-1:0] half = RNG ? (first ? HCF_F : HC_F) : (first ? HCF_L : HC_L);
    wire [CW-1:0] ld_r = RNG ? LR_F : LR_L;        // later bits
    wire [CW-1:0] ld_r0 = RANGE ? LRF_F : LRF_L;   // first bit at START

    // RISING-EDGE STATE MACHINE
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state  <= S_IDLE;
            cnt    <= '0;
            bitk   <= 4'd0;
            EN     <= 1'b0;
            RNG    <= 1'b0;
            BUSY   <= 1'b0;
            DONE   <= 1'b0;
            KEY    <= 16'h0000;
            SEL    <= 16'h0000;
            SPLIT  <= 1'b0;
            CHOP   <= 1'b0;
            YRST   <= 1'b0;
            comp_p <= 1'b0;
            last_p <= 1'b0;
        end else begin
            case (state)
                S_IDLE: begin
                    if (START) begin
                        state  <= S_RESET;
                        cnt    <= ld_r0;
                        bitk   <= 4'd0;
                        RNG    <= RANGE;
                        EN     <= 1'b1;
                        BUSY   <= 1'b1;
                        DONE   <= 1'b0;
                        KEY    <= 16'h0000;
                        YRST   <= 1'b1;
                        SPLIT  <= 1'b1;
                        comp_p <= 1'b1;      // VOFF preset
                    end
                end
                S_RESET: begin
                    if (cnt == '0) begin
                        state  <= S_COMP;
                        cnt    <= ld_c;
                        YRST   <= 1'b0;
                        comp_p <= 1'b1;
                    end else begin
                        cnt <= cnt - 1'b1;
                    end
                end
                S_COMP: begin
                    if (cnt == half) begin
                        CHOP <= 1'b1;
                    end
                    if (cnt == '0) begin
                        // comp_n holds COMP to the falling edge, and the
                        // second half of this cycle is the gap.
                        state  <= S_GAP;
                        comp_p <= 1'b0;
                    end else begin
                        cnt <= cnt - 1'b1;
                    end
                end
                S_GAP: begin
                    state       <= S_CMP;
                    cnt         <= ld_m;
                    SPLIT       <= 1'b0;
                    CHOP        <= 1'b0;
                    SEL[bitk]   <= 1'b1;
                    last_p      <= (ld_m == '0);
                end
                S_CMP: begin
                    if (cnt == '0) begin
                        KEY[bitk] <= BIT;
                        SEL       <= 16'h0000;
                        last_p    <= 1'b0;
                        if (bitk == 4'd15) begin
                            state <= S_IDLE;
                            bitk  <= 4'd0;
                            EN    <= 1'b0;
                            BUSY  <= 1'b0;
                            DONE  <= 1'b1;
                        end else begin
                            state <= S_RESET;
                            cnt   <= ld_r;
                            bitk  <= bitk + 4'd1;
                            YRST  <= 1'b1;
                            SPLIT <= 1'b1;
                        end
                    end else begin
                        cnt    <= cnt - 1'b1;
                        last_p <= (cnt == CW'(1));
                    end
                end
                default: begin
                    state  <= S_IDLE;
                    EN     <= 1'b0;
                    BUSY   <= 1'b0;
                    SEL    <= 16'h0000;
                    SPLIT  <= 1'b0;
                    CHOP   <= 1'b0;
                    YRST   <= 1'b0;
                    comp_p <= 1'b0;
                    last_p <= 1'b0;
                end
            endcase
        end
    end

    // FALLING-EDGE STAGE
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            comp_n   <= 1'b0;
            strobe_n <= 1'b0;
        end else begin
            comp_n   <= comp_p;
            strobe_n <= last_p;
        end
    end

    // The two inputs of each gate never change on the same edge, so COMP and
    // STROBE do not glitch.
    assign COMP   = comp_p | comp_n;
    assign STROBE = strobe_n & last_p;

endmodule
