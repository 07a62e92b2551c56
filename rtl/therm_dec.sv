`timescale 1ns/1ps
// therm_dec: code D = 32*M + L to the per-unit bottom-plate controls and the
// one-hot tap select (the architecture, section Transfer function).
//   UP[i]   = (i < M)   unit i to VREF
//   TAP[i]  = (i == M)  unit i to VREFP, the string tap L
//   DN[i]   = (i > M)   unit i to ground
//   TSEL[j] = (j == L)  tap mux select, one-hot; TSEL[0] selects tap 0 = VSS
// With EN low (sampling, reset) UP, DN and TAP are all low, so every unit's
// drivers are open; TSEL stays one-hot so that VREFP never floats.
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

    always_comb begin
        for (int i = 0; i < 32; i++) begin
            UP[i]   = EN && (5'(i) < m);
            TAP[i]  = EN && (5'(i) == m);
            DN[i]   = EN && (5'(i) > m);
            TSEL[i] = (5'(i) == l);
        end
    end
endmodule
