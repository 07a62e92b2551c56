`timescale 1ns/1ps
// sar_seq: frame sequencer and successive-approximation register
// (the architecture, section Logic; design review R1 and R6).
//
// Cycles are numbered at rising edges of CLK; CYC holds the number of the
// cycle that the last rising edge began.
//
// Normal frame (16 cycles):
//   0-2   sample: SMP_TOP and SMP high, drivers off
//   3     SMP_TOP low (top plate opens first); SMP low at the falling edge
//   4-13  one decision a cycle: the code (512 at edge 4) drives the DAC from
//         the rising edge, LCLK is high in the second half, CMP is taken at
//         the next rising edge (bit 9 at edge 5 ... bit 0 at edge 14)
//   14    DOUT and DONE updated at edge 14 (DONE high for one cycle)
//   15    drivers off and SMP_TOP high at edge 15; SMP high at the next edge 0
// Test frame (TEST_EN = 1 at edge 0; 5 cycles on the same edges):
//   0-1 sample; 2 SMP_TOP low, SMP low at 2.5; 3 FCODE applied, drivers on,
//   LCLK in the second half; edge 4: CMP_OUT <= CMP, DOUT <= the applied
//   code, DONE for one cycle, drivers off, SMP_TOP high.
// Reset (RST_N low, asynchronous): SMP_TOP and SMP high, drivers off, code 0,
// DOUT 0, DONE 0, CMP_OUT 0, LCLK 0. The state is that of a frame's last
// cycle, so the first rising edge after RST_N rises begins cycle 0.
module sar_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic [9:0] FCODE,
    input  logic       CMP,       // 1: input above the DAC level, keep the bit
    output logic [9:0] CODE,      // code on the DAC
    output logic       DRV_EN,    // bottom-plate drivers enabled
    output logic [9:0] DOUT,
    output logic       DONE,
    output logic       CMP_OUT,
    output logic       SMP_TOP,
    output logic       SMP,
    output logic       LCLK
);
    localparam logic [3:0] N_LAST = 4'd15;   // last cycle of a normal frame
    localparam logic [3:0] T_LAST = 4'd4;    // last cycle of a test frame

    logic [3:0] cyc;        // cycle number in the frame
    logic       test;       // this frame is a test frame
    logic       smp_p;      // SMP's rising-edge half: high from edge 0 to the
                            // edge after its falling edge
    logic       smp_open;   // SMP's falling-edge half: high from the falling
                            // edge that opens SMP to the next falling edge
    logic       lclk_en;    // decision enable, changes only while CLK is high

    logic       last;       // this cycle ends the frame
    logic [3:0] n_cyc;      // next cycle number
    logic       n_test;     // next frame type
    logic [3:0] bi;         // bit decided in this cycle (normal frame)

    assign last   = (cyc == (test ? T_LAST : N_LAST));
    assign n_cyc  = last ? 4'd0 : cyc + 4'd1;
    assign n_test = last ? TEST_EN : test;
    assign bi     = 4'd13 - cyc;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cyc     <= N_LAST;
            test    <= 1'b0;
            SMP_TOP <= 1'b1;
            smp_p   <= 1'b1;
            DRV_EN  <= 1'b0;
            lclk_en <= 1'b0;
            CODE    <= 10'd0;
            DOUT    <= 10'd0;
            DONE    <= 1'b0;
            CMP_OUT <= 1'b0;
        end else begin
            cyc  <= n_cyc;
            test <= n_test;
            if (n_test) begin
                SMP_TOP <= (n_cyc <= 4'd1) || (n_cyc == T_LAST);
                smp_p   <= (n_cyc <= 4'd2);
                DRV_EN  <= (n_cyc == 4'd3);
                lclk_en <= (n_cyc == 4'd3);
            end else begin
                SMP_TOP <= (n_cyc <= 4'd2) || (n_cyc == N_LAST);
                smp_p   <= (n_cyc <= 4'd3);
                DRV_EN  <= (n_cyc >= 4'd4) && (n_cyc <= 4'd14);
                lclk_en <= (n_cyc >= 4'd4) && (n_cyc <= 4'd13);
            end

            // Code register.
            if (!n_test && n_cyc == 4'd4)
                CODE <= 10'd512;                    // mid code
            else if (n_test && n_cyc == 4'd3)
                CODE <= FCODE;                      // forced code
            else if (!test && cyc >= 4'd4 && cyc <= 4'd13) begin
                CODE[bi] <= CMP;                    // keep or drop the trial
                if (bi != 4'd0)
                    CODE[bi - 4'd1] <= 1'b1;        // next trial bit
            end

            // Results.
            DONE <= 1'b0;
            if (!test && cyc == 4'd13) begin
                DOUT <= {CODE[9:1], CMP};
                DONE <= 1'b1;
            end else if (test && cyc == 4'd3) begin
                DOUT    <= CODE;
                CMP_OUT <= CMP;
                DONE    <= 1'b1;
            end
        end
    end

    // SMP opens at the falling edge of the cycle in which SMP_TOP opened.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            smp_open <= 1'b0;
        else
            smp_open <= (cyc == (test ? 4'd2 : 4'd3));
    end

    // smp_p falls at the rising edge after smp_open rose, and rises at edge 0
    // while smp_open is low: the two never change while the other one lets
    // the change through, so SMP does not glitch.
    assign SMP = smp_p & ~smp_open;

    // LCLK high in the second half of a decision cycle. lclk_en changes just
    // after a rising edge, while ~CLK is low, so LCLK does not glitch.
    assign LCLK = ~CLK & lclk_en;
endmodule
