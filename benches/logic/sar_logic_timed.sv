`timescale 1ns/1ps
// sar_logic_timed: bench fixture, not product logic. It is the top module
// that ngspice's d_cosim runs on Icarus (netlists/sar_logic_cosim.spice):
// sar_logic with its outputs delayed as the benches need them (the
// architecture, section Logic, and the issue "Cases from a second review of
// the plan", case 2).
//   - Every control and result output (SMP_TOP, SMP, UP, DN, TAP, TSEL,
//     DOUT, DONE, CMP_OUT) by T_CTRL = 20 ns: the logic's share of the half
//     cycle at ss (register plus decoder), so that the DAC settles in what
//     is left of the half cycle, as in silicon.
//   - LCLK by T_LCLK = 0.5 ns only: in silicon it is little more than the
//     inverted clock, so it must not get the 20 ns that would lengthen the
//     DAC's settling window.
// The delays are transport delays (non-blocking assignments with an intra-
// assignment delay): each input change comes out whole, however short.
//
// Ports, for the d_cosim instance: the Icarus shim of ngspice maps the
// top module's inputs, then its outputs, in declaration order, each port
// of at most 32 bits, and each vector from its most significant bit down.
// So the d_cosim input list is CLK RST_N TEST_EN FCODE9..FCODE0 CMP and the
// output list DOUT9..DOUT0 DONE CMP_OUT SMP_TOP SMP UP31..UP0 DN31..DN0
// TAP31..TAP0 TSEL31..TSEL0 LCLK.
//
// RST_N reaches sar_logic 1 ps late, through a continuous assignment: the
// shim sets every input before the processes of the Verilog model have
// started, so a reset held low from time 0 would give them no falling edge,
// and the outputs would stay x until the first rising edge of CLK. The late
// copy falls from x to 0 once the processes are waiting.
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
    output logic        LCLK
);
    localparam real T_CTRL = 20.0;   // ns
    localparam real T_LCLK = 0.5;    // ns
    localparam real T_RST  = 0.001;  // ns

    wire         rst_n_l;
    logic [9:0]  dout_i;
    logic        done_i, cmp_out_i, smp_top_i, smp_i, lclk_i;
    logic [31:0] up_i, dn_i, tap_i, tsel_i;

    assign #(T_RST) rst_n_l = RST_N;

    sar_logic u_logic (
        .CLK, .RST_N(rst_n_l), .TEST_EN, .FCODE, .CMP,
        .DOUT(dout_i), .DONE(done_i), .CMP_OUT(cmp_out_i),
        .SMP_TOP(smp_top_i), .SMP(smp_i),
        .UP(up_i), .DN(dn_i), .TAP(tap_i), .TSEL(tsel_i), .LCLK(lclk_i)
    );

    // The delayed outputs start in sar_logic's reset state (RST_N is low
    // from time 0 in every bench), not x: an x-to-reset event at 20 ns,
    // during the supply ramp, made ngspice reject a step after Icarus had
    // moved on, and the shim's "time reversal" error voids the run (design
    // note "A logic event during the supply ramp voided a run").
    initial begin
        DOUT = '0; DONE = 1'b0; CMP_OUT = 1'b0;
        SMP_TOP = 1'b1; SMP = 1'b1;
        UP = '0; DN = '0; TAP = '0; TSEL = 32'h1;
        LCLK = 1'b0;
    end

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
endmodule
