`timescale 1ns/1ps
// ============================================================================
// therm_dec.sv   code to per-unit controls and tap select
// ============================================================================
module therm_dec (
    input  logic [9:0]  CODE,
    input  logic        EN,
    output logic [31:0] UP,
    output logic [31:0] DN,
    output logic [31:0] TAP,
    output logic [31:0] TSEL
);
    logic [4:0] m, l;
    assign m = CODE[9:5];
    assign l = CODE[4:0];

    // UP below unit M, TAP at M, DN above; one-hot tap select, held while EN is low
    always_comb begin
        for (int i = 0; i < 32; i++) begin
            UP[i]   = EN && (5'(i) < m);
            TAP[i]  = EN && (5'(i) == m);
            DN[i]   = EN && (5'(i) > m);
            TSEL[i] = (5'(i) == l);
        end
    end
endmodule
