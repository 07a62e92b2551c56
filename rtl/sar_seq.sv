`timescale 1ns/1ps
// ============================================================================
// sar_seq.sv   frame sequencer and successive-approximation register
// ============================================================================
module sar_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic [9:0] FCODE,
    input  logic       CMP,
    output logic [9:0] CODE,
    output logic       DRV_EN,
    output logic [9:0] DOUT,
    output logic       DONE,
    output logic       CMP_OUT,
    output logic       SMP_TOP,
    output logic       SMP,
    output logic       LCLK
);
    localparam logic [3:0] N_LAST = 4'd15;   // last cycle, normal frame
    localparam logic [3:0] T_LAST = 4'd4;    // last cycle, test frame

    logic [3:0] cyc;        // cycle in the frame
    logic       test;       // test frame
    logic       smp_p;      // SMP, rising-edge half
    logic       smp_open;   // SMP, falling-edge half
    logic       lclk_en;    // decision enable

    logic       last;
    logic [3:0] n_cyc;
    logic       n_test;
    logic [3:0] bi;         // bit under trial

    assign last   = (cyc == (test ? T_LAST : N_LAST));
    assign n_cyc  = last ? 4'd0 : cyc + 4'd1;
    assign n_test = last ? TEST_EN : test;
    assign bi     = 4'd13 - cyc;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            // reset: a frame's last cycle, sampling switches closed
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

            // switch and decision controls of the next cycle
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

            // code register
            if (!n_test && n_cyc == 4'd4)
                CODE <= 10'd512;                    // mid code
            else if (n_test && n_cyc == 4'd3)
                CODE <= FCODE;                      // forced code
            else if (!test && cyc >= 4'd4 && cyc <= 4'd13) begin
                CODE[bi] <= CMP;                    // keep or drop the trial
                if (bi != 4'd0)
                    CODE[bi - 4'd1] <= 1'b1;        // next trial bit
            end

            // results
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

    // SMP opens half a cycle after SMP_TOP
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            smp_open <= 1'b0;
        else
            smp_open <= (cyc == (test ? 4'd2 : 4'd3));
    end

    // Each half changes only while the other one holds SMP, so SMP cannot glitch.
    assign SMP = smp_p & ~smp_open;

    // LCLK in the second half of a decision cycle; lclk_en changes while ~CLK is low
    assign LCLK = ~CLK & lclk_en;
endmodule
