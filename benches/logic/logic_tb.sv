`timescale 1ns/1ps
// ===========================================================================
// logic_tb.sv   self-checking bench and reset test of sar_logic
// ===========================================================================
module logic_tb;
    localparam real T_CLK    = 125.0;          // ns, 8 MHz
    localparam real VREF     = 1.2;
    localparam real LSB      = VREF / 1024.0;
    localparam int  MAX_WAIT = 20;             // cycles to an awaited pulse
    localparam int  MAX_SHOW = 20;             // failures and unknowns printed

    real         vin     = 0.5 * LSB;
    logic        clk     = 1'b0;
    logic        rst_n;                        // unknown until power-up
    logic        test_en = 1'b0;
    logic [9:0]  fcode   = '0;
    logic [9:0]  dout;
    logic        done, cmp_out;

    bankcapsar_model u_adc (
        .VDD(1.8), .VSS(0.0), .VREF(VREF), .VREFR(VREF), .VREFN(0.0), .VREFRN(0.0), .VCM(0.9), .VIN(vin),
        .CLK(clk), .RST_N(rst_n), .TEST_EN(test_en), .FCODE(fcode),
        .DOUT(dout), .DONE(done), .CMP_OUT(cmp_out)
    );

    // the outputs of sar_logic that stay inside the converter
    wire         smp_top = u_adc.u_logic.SMP_TOP;
    wire         smp     = u_adc.u_logic.SMP;
    wire  [31:0] up      = u_adc.u_logic.UP;
    wire  [31:0] dn      = u_adc.u_logic.DN;
    wire  [31:0] tap     = u_adc.u_logic.TAP;
    wire  [31:0] tsel    = u_adc.u_logic.TSEL;
    wire         lclk    = u_adc.u_logic.LCLK;

    always #(T_CLK / 2.0) clk = ~clk;

    // ---- unknown outputs --------------------------------------------------
    // Every output bit is read eight times a cycle, never on a clock edge,
    // from RST_N's first falling edge to the end of the run.
    logic   watching = 1'b0;
    integer unknowns = 0;
    integer in_reset = 0;                      // of them, while RST_N was low
    integer samples  = 0;

    always @(negedge rst_n) watching = 1'b1;

    task automatic look(input string name, input logic [31:0] value, input int width);
        string phase, pin;
        if (!$isunknown(value))
            return;
        phase = (rst_n === 1'b0) ? "during reset" : "after reset is released";
        for (int bit_index = 0; bit_index < width; bit_index++)
            if ($isunknown(value[bit_index])) begin
                unknowns = unknowns + 1;
                in_reset = in_reset + (rst_n === 1'b0);
                pin = (width == 1) ? name : $sformatf("%s[%0d]", name, bit_index);
                if (unknowns <= MAX_SHOW)
                    $display("unknown: %s = %b at %0.3f ns, %s", pin, value[bit_index],
                             $realtime, phase);
            end
    endtask

    initial begin
        #(1.0);
        forever begin
            if (watching) begin
                samples = samples + 1;
                look("DOUT",    32'(dout),    10);
                look("DONE",    32'(done),    1);
                look("CMP_OUT", 32'(cmp_out), 1);
                look("SMP_TOP", 32'(smp_top), 1);
                look("SMP",     32'(smp),     1);
                look("UP",      up,           32);
                look("DN",      dn,           32);
                look("TAP",     tap,          32);
                look("TSEL",    tsel,         32);
                look("LCLK",    32'(lclk),    1);
            end
            #(T_CLK / 8.0);
        end
    end

    // ---- frame checks -----------------------------------------------------
    // Inputs change and results are read just after falling edges, away from
    // the rising edges that move DONE, DOUT and CMP_OUT. Inputs set while
    // DONE is high serve the next frame, which samples two cycles later at
    // the least.
    integer failures = 0;
    integer checks   = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= MAX_SHOW)
            $display("failure: %s", what);
    endtask

    // waits for a count of LCLK pulses ("decisions") or DONE pulses ("frames")
    task automatic wait_for(input string what, input int count, output logic seen_all);
        int seen = 0;
        for (int cycle = 0; cycle < MAX_WAIT * count && seen < count; cycle++) begin
            @(negedge clk);
            #(1.0);
            if (what == "decisions" ? lclk === 1'b1 : done === 1'b1)
                seen++;
        end
        seen_all = (seen == count);
    endtask

    task automatic must_see(input string what, input int count);
        logic seen_all;
        wait_for(what, count, seen_all);
        if (!seen_all)
            $fatal(1, "logic_tb: fewer than %0d %s within %0d cycles", count, what, MAX_WAIT * count);
    endtask

    // One check a frame: DONE, the wanted DOUT and, in test frames, CMP_OUT.
    // A frame counts as checked only once its DONE came and its DOUT was
    // compared (T3).
    task automatic check_frame(input string label, input int want_dout,
                               input logic test, input logic want_cmp_out);
        logic seen;
        wait_for("frames", 1, seen);
        if (!seen) begin
            fail($sformatf("%s: no DONE within %0d cycles", label, MAX_WAIT));
            return;
        end
        if (dout !== 10'(want_dout) || (test && cmp_out !== want_cmp_out))
            fail($sformatf("%s: DOUT %0d (%b), CMP_OUT %b", label, dout, dout, cmp_out));
        checks = checks + 1;
    endtask

    // ---- sampling order ---------------------------------------------------
    // The top plate opens first: SMP may fall only while SMP_TOP is low (T2).
    integer order_errors = 0;

    always @(negedge smp)
        if (watching && smp_top !== 1'b0) begin
            order_errors = order_errors + 1;
            fail($sformatf("order: SMP fell at %0.3f ns while SMP_TOP was %b",
                           $realtime, smp_top));
        end

    // CMP_OUT is 1 for an input a quarter LSB above the transition into the
    // forced code and 0 a quarter LSB below it; DOUT is the forced code.
    task automatic set_test(input int code, input int side);
        fcode = 10'(code);
        vin   = (code + 0.25 * side) * LSB;
    endtask

    // ---- resets -----------------------------------------------------------
    // Each release falls between clock edges, as from an asynchronous source.
    task automatic pulse_reset(input string where, input real low_ns);
        $display("reset: asserted at %0.3f ns, %s, frame cycle %0d, LCLK %b",
                 $realtime, where, u_adc.u_logic.u_seq.cyc, lclk);
        rst_n = 1'b0;
        #(low_ns) rst_n = 1'b1;
    endtask

    // ---- sequence ---------------------------------------------------------
    initial begin
        #(3.0) pulse_reset("power-up", 3.5 * T_CLK);

        // every code at its centre
        for (int code = 0; code < 1024; code++) begin
            check_frame($sformatf("normal code %0d", code), code, 1'b0, 1'b0);
            vin = (code + 1.5) * LSB;
        end

        // every forced code from both sides; the last DONE above set this up
        test_en = 1'b1;
        set_test(0, 1);
        for (int code = 0; code < 1024; code++)
            for (int side = -1; side <= 1; side += 2) begin
                if (code == 0 && side < 0)
                    continue;                       // no input below 0 V
                check_frame($sformatf("test code %0d at %0s1/4 LSB", code, side > 0 ? "+" : "-"),
                            code, 1'b1, side > 0);
                if (side < 0)
                    set_test(code, 1);
                else if (code < 1023)
                    set_test(code + 1, -1);
            end

        // mid-frame resets while LCLK is high: a test frame's decision, then
        // a normal frame's fourth
        must_see("decisions", 1);
        #(10.0) pulse_reset("test frame, its decision", 2.3 * T_CLK);
        must_see("frames", 3);

        test_en = 1'b0;
        must_see("frames", 2);
        must_see("decisions", 4);
        #(10.0) pulse_reset("normal frame, fourth decision", 2.6 * T_CLK);
        must_see("frames", 2);

        if (failures > MAX_SHOW)
            $display("(%0d more failures not printed)", failures - MAX_SHOW);
        if (unknowns > MAX_SHOW)
            $display("(%0d more unknowns not printed)", unknowns - MAX_SHOW);
        $display("failures = %0d", failures);
        $display("order_errors = %0d", order_errors);
        $display("checks = %0d", checks);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknowns);
        $display("unknown_during_reset = %0d", in_reset);
        $display("unknown_after_release = %0d", unknowns - in_reset);
        $finish;
    end
endmodule
