`timescale 1ns/1ps
// ===========================================================================
// sar_logic_timed.sv   bench timing wrapper of the logic for d_cosim
// ===========================================================================
module sar_logic_timed (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST_EN,
    input  logic [9:0]  FCODE,
    input  logic        CMP,
    output logic [9:0]  DOUT,
    output logic        DONE,
    output logic        CMP_OUT,
    output logic        SMP_TOP,
    output logic        SMP,
    output logic [31:0] UP,
    output logic [31:0] DN,
    output logic [31:0] TAP,
    output logic [31:0] TSEL,
    output logic        LCLK,
    output logic [13:0] VSET
);
    // ---- output delays ----------------------------------------------------
    // Controls and results take the logic's share of the half cycle at ss
    // (review C2); LCLK is little more than the inverted clock in silicon.
    localparam real T_CTRL = 20.0;   // ns
    localparam real T_LCLK = 0.5;    // ns
    localparam real T_RST  = 0.001;  // ns

    wire         rst_n_l;
    logic [9:0]  dout_i;
    logic        done_i, cmp_out_i, smp_top_i, smp_i, lclk_i;
    logic [31:0] up_i, dn_i, tap_i, tsel_i;

    // The shim sets every input before the processes start, so a reset held
    // low from time 0 gives them no falling edge: RST_N reaches the logic
    // 1 ps late, falling from x to 0 once the processes wait.
    assign #(T_RST) rst_n_l = RST_N;

    sar_logic u_logic (
        .CLK, .RST_N(rst_n_l), .TEST_EN, .FCODE, .CMP,
        .DOUT(dout_i), .DONE(done_i), .CMP_OUT(cmp_out_i),
        .SMP_TOP(smp_top_i), .SMP(smp_i),
        .UP(up_i), .DN(dn_i), .TAP(tap_i), .TSEL(tsel_i), .LCLK(lclk_i)
    );

    // The delayed outputs start in the reset state, not x: an x-to-reset
    // event at 20 ns, during the supply ramp, voided a run with the shim's
    // "time reversal" error (design note "A logic event during the supply
    // ramp voided a run").
    initial begin
        DOUT = '0; DONE = 1'b0; CMP_OUT = 1'b0;
        SMP_TOP = 1'b1; SMP = 1'b1;
        UP = '0; DN = '0; TAP = '0; TSEL = 32'h1;
        LCLK = 1'b0;
    end

    // Transport delays: each input change comes out whole, however short.
    always @(dout_i)    DOUT    <= #(T_CTRL) dout_i;
    always @(done_i)    DONE    <= #(T_CTRL) done_i;
    always @(cmp_out_i) CMP_OUT <= #(T_CTRL) cmp_out_i;
    always @(smp_top_i) SMP_TOP <= #(T_CTRL) smp_top_i;
    always @(smp_i)     SMP     <= #(T_CTRL) smp_i;
    always @(up_i)      UP      <= #(T_CTRL) up_i;
    always @(dn_i)      DN      <= #(T_CTRL) dn_i;
    always @(tap_i)     TAP     <= #(T_CTRL) tap_i;
    always @(tsel_i)    TSEL    <= #(T_CTRL) tsel_i;
    always @(lclk_i)    LCLK    <= #(T_LCLK) lclk_i;

    // ---- test-mode input search -------------------------------------------
    // The bench tester reads the pins that a production tester reads. It
    // shares this Icarus model because the shim runs one model a process
    // (design note "A second d_cosim instance stopped ngspice").
    vin_search u_search (
        .CLK, .RST_N(rst_n_l), .TEST_EN, .FCODE,
        .DONE, .CMP_OUT, .VSET
    );
endmodule
