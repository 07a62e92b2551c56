`timescale 1ns/1ps
// ============================================================================
// sar_logic.sv   SAR logic of bankcapsar, sequencer and decoder
// ============================================================================
module sar_logic (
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
    output logic        LCLK
);
    logic [9:0] code;
    logic       drv_en;

    sar_seq u_seq (
        .CLK, .RST_N, .TEST_EN, .FCODE, .CMP,
        .CODE(code), .DRV_EN(drv_en),
        .DOUT, .DONE, .CMP_OUT, .SMP_TOP, .SMP, .LCLK
    );

    therm_dec u_dec (
        .CODE(code), .EN(drv_en),
        .UP, .DN, .TAP, .TSEL
    );
endmodule
