`timescale 1ns/1ps
// ============================================================================
// model_tb.sv   ramp, sine, DC and test-mode runs of the model
// ============================================================================
module model_tb;
    localparam real T_CLK = 125.0;    // ns, 8 MHz
    localparam real PI    = 3.141592653589793;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       test_en = 1'b0;
    logic [9:0] fcode   = '0;
    logic [9:0] dout;
    logic       done, cmp_out;
    real        vin;

    // the run's supplies; VREF and VREFR come from one source, and VREFN and
    // VREFRN return to its ground
    real vdd, vref, vcm;

    bankcapsar_model u_adc (
        .VDD(vdd), .VSS(0.0), .VREF(vref), .VREFR(vref), .VREFN(0.0), .VREFRN(0.0), .VCM(vcm), .VIN(vin),
        .CLK(clk), .RST_N(rst_n), .TEST_EN(test_en), .FCODE(fcode),
        .DOUT(dout), .DONE(done), .CMP_OUT(cmp_out)
    );

    always #(T_CLK / 2.0) clk = ~clk;

    // ---- run arguments ---------------------------------------------------
    string  mode, out;
    integer n, cycles, fd, count, forced;
    real    lo, hi, mid, amp, vdc;

    function automatic real input_of(integer k);
        case (mode)
            "ramp":  return lo + (hi - lo) * k / n;
            "sine":  return mid + amp * $sin(2.0 * PI * cycles * k / n);
            default: return vdc;
        endcase
    endfunction

    initial begin
        if (!$value$plusargs("vdd=%g", vdd) || !$value$plusargs("vref=%g", vref)
            || !$value$plusargs("vcm=%g", vcm))
            $fatal(1, "model_tb: needs the run's supplies +vdd= +vref= +vcm=");
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out)
            || !$value$plusargs("n=%d", n) || n < 1)
            $fatal(1, "model_tb: needs +mode= +out= +n=");
        case (mode)
            "ramp":  if (!$value$plusargs("lo=%g", lo) || !$value$plusargs("hi=%g", hi))
                         $fatal(1, "model_tb: ramp needs +lo= +hi=");
            "sine":  if (!$value$plusargs("mid=%g", mid) || !$value$plusargs("amp=%g", amp)
                         || !$value$plusargs("cycles=%d", cycles))
                         $fatal(1, "model_tb: sine needs +mid= +amp= +cycles=");
            "dc":    if (!$value$plusargs("vin=%g", vdc))
                         $fatal(1, "model_tb: dc needs +vin=");
            "test":  if (!$value$plusargs("vin=%g", vdc) || !$value$plusargs("fcode=%d", forced)
                         || forced < 0 || forced > 1023)
                         $fatal(1, "model_tb: test needs +vin= +fcode= (0 to 1023)");
            default: $fatal(1, "model_tb: unknown mode %s", mode);
        endcase
        fd = $fopen(out, "w");
        if (fd == 0)
            $fatal(1, "model_tb: cannot write %s", out);

        count   = 0;
        vin     = input_of(0);
        test_en = (mode == "test");
        fcode   = (mode == "test") ? 10'(forced) : 10'd0;
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
    end

    // ---- one code a conversion -------------------------------------------
    // The next input is set at DONE, well before the next sample. A test
    // frame gives its decision (CMP_OUT) in place of the code.
    always @(posedge done) begin
        if (!test_en)
            $fdisplay(fd, "%0d", dout);
        else if (dout == fcode)
            $fdisplay(fd, "%0d", cmp_out);
        else
            $fatal(1, "model_tb: test frame with DOUT %0d, forced code %0d", dout, fcode);
        count = count + 1;
        if (count == n) begin
            $fclose(fd);
            $finish;
        end
        vin = input_of(count);
    end
endmodule
