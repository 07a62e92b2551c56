`timescale 1ns/1ps
// ============================================================================
// bankcapsar_model.sv   converter: SAR logic around the core model
// ============================================================================
module bankcapsar_model (
    input  real        VDD,
    input  real        VSS,
    input  real        VREF,
    input  real        VREFR,
    input  real        VREFN,
    input  real        VREFRN,
    input  real        VCM,
    input  real        VIN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic [9:0] FCODE,
    output logic [9:0] DOUT,
    output logic       DONE,
    output logic       CMP_OUT
);
    logic        clki, smp_top, smp, lclk, cmp;
    logic [31:0] up, dn, tap, tsel;

    adc_core u_core (
        .VDD, .VSS, .VREF, .VREFR, .VREFN, .VREFRN, .VCM, .VIN,
        .CLK, .CLKI(clki),
        .SMP_TOP(smp_top), .SMP(smp),
        .UP(up), .DN(dn), .TAP(tap), .TSEL(tsel),
        .LCLK(lclk), .CMP(cmp)
    );

    sar_logic u_logic (
        .CLK(clki), .RST_N, .TEST_EN, .FCODE, .CMP(cmp),
        .DOUT, .DONE, .CMP_OUT,
        .SMP_TOP(smp_top), .SMP(smp),
        .UP(up), .DN(dn), .TAP(tap), .TSEL(tsel),
        .LCLK(lclk)
    );
endmodule
