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
    // offset counts eighths of an LSB above FCODE - 16 LSB; it starts at 128,
    // the ideal transition, and each test frame decides one bit, MSB first.
    localparam logic [7:0] START = 8'd128;
    localparam logic [3:0] FIRST = 4'd7;

    logic [7:0] offset;
    logic [3:0] trial;
    logic       busy;

    // Starts in its reset state, so that no output moves before the first
    // frame (an early event can meet a rejected time step in ngspice).
    initial begin
        offset = START;
        trial  = FIRST;
    end

    assign busy = (trial <= FIRST);

    // DONE is high for the cycle after each decision, so the frame's CMP_OUT
    // is taken at the rising edge that starts the next frame's sampling.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            offset <= START;
            trial  <= FIRST;
        end else if (TEST_EN && DONE && busy) begin
            offset[trial] <= ~CMP_OUT;              // 1: input above the flip
            if (trial != 4'd0)
                offset[trial - 4'd1] <= 1'b1;       // next trial bit
            trial <= trial - 4'd1;                  // 15 after bit 0: finished
        end
    end

    // ---- input word -------------------------------------------------------
    // VIN = (VSET / 8 - 16) LSB, set by the bench's source.
    assign VSET = {1'b0, FCODE, 3'b000} + {6'b0, offset};
endmodule
