`timescale 1ns/1ps
// ===========================================================================
// vin_search.sv   bench tester: test-mode input search by halving
// ===========================================================================
module vin_search (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST_EN,
    input  logic [9:0]  FCODE,
    input  logic        DONE,
    input  logic        CMP_OUT,
    output logic [13:0] VSET
);
    // ---- search register --------------------------------------------------
    // The input sits offset eighths of an LSB above FCODE - 8 LSB. offset
    // starts at 64, the ideal transition, and each test frame halves the
    // span: at trial k an input above the flip takes 2^k off, and the next
    // trial adds 2^(k-1). Code 1 (the offset with no trim, judged at 8 LSB)
    // begins at trial 6: +/-8 LSB in 7 frames. Every other code (judged at
    // 1 LSB) begins at trial 4: +/-2 LSB in 5 frames. Both end on a step of
    // 1/8 LSB, and a flip outside the span prints no figure, so its row
    // fails. The testmode deck and post.py count the frames by the same rule.
    localparam logic [6:0] START = 7'd64;
    localparam logic [3:0] IDLE  = 4'd15;

    logic [3:0] first;
    logic [6:0] offset;
    logic [3:0] trial;
    logic       busy;

    assign first = (FCODE == 10'd1) ? 4'd6 : 4'd4;

    // Starts at the ideal transition, so that no output moves before the
    // first frame (an early event can meet a rejected time step in
    // ngspice), and idle until the reset sets the first trial.
    initial begin
        offset = START;
        trial  = IDLE;
    end

    assign busy = (trial <= first);

    // DONE is high for the cycle after each decision, so the frame's CMP_OUT
    // is taken at the rising edge that starts the next frame's sampling.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            offset <= START;
            trial  <= first;
        end else if (TEST_EN && DONE && busy) begin
            offset <= offset - (CMP_OUT ? (7'd1 << trial) : 7'd0)     // above the flip
                             + ((trial != 4'd0) ? (7'd1 << (trial - 4'd1)) : 7'd0);
            trial  <= trial - 4'd1;                 // 15 after trial 0: finished
        end
    end

    // ---- input word -------------------------------------------------------
    // VIN = (VSET / 8 - 8) LSB, set by the bench's source.
    assign VSET = {1'b0, FCODE, 3'b000} + {7'b0, offset};
endmodule
