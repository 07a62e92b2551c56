`timescale 1ns/1ps
// ============================================================================
// adc_core.sv   real-number model of the analog core
// ============================================================================
module adc_core (
    input  real         VDD,
    input  real         VSS,
    input  real         VREF,
    input  real         VREFR,
    input  real         VREFN,
    input  real         VREFRN,
    input  real         VCM,
    input  real         VIN,
    input  logic        CLK,
    output logic        CLKI,
    input  logic        SMP_TOP,
    input  logic        SMP,
    input  logic [31:0] UP,
    input  logic [31:0] DN,
    input  logic [31:0] TAP,
    input  logic [31:0] TSEL,
    input  logic        LCLK,
    output logic        CMP
);
    localparam real K_BOLTZMANN = 1.380649e-23;   // J/K
    localparam int  N_DROP      = 14;             // points of the input drop

    // ---- block parameters ------------------------------------------------
    real c_unit   [0:31];          // unit i, bottom-plate pin to TOP (F)
    real c_top;                    // all else on TOP to ground (F)
    real c_topd;                   // all of TOPD to ground (F)
    real tap      [0:31];          // tap k over the string, foot to top; tap 0 is the foot
    real vrefr_drop;               // VREFR source to the string's top (V)
    real vrefrn_rise;              // VREFRN source to the string's foot (V)
    real vref_drop;                // VREF source to the drivers (V)
    real vin_grid [0:N_DROP-1];    // VIN source, rising (V)
    real vin_drop [0:N_DROP-1];    // its drop to the plates while sampling (V)
    real vos;                      // V(TOPD) - V(TOP) at which CMP changes (V)
    real vn_rms;                   // comparator input noise, .noise estimate (V rms)
    real a_cmp;                    // comparator's attenuation, plates to TOP - TOPD
    real temp_c;                   // temperature (C)
    real seed;                     // noise seed
    real noise;                    // 1: noise drawn, 0: noiseless

    // derived once from them
    real c_sum;            // the 32 units (F)
    real a_top;            // plates to TOP, the units' share of TOP
    real vos_vin;          // comparator offset at VIN (V)
    real vn_vin;           // comparator noise at VIN (V rms)
    real ktc_rms_top;      // kT/C on TOP (V rms)
    real ktc_rms_topd;     // kT/C on TOPD (V rms)

    longint unsigned rng;  // noise generator state

    // ---- parameter file --------------------------------------------------
    // One `NAME INDEX VALUE` a line, from the block runs at the run's corner.
    initial begin : load
        string       file, name;
        integer      fd, index, got;
        real         value;
        logic [31:0]       have_unit, have_tap;
        logic [N_DROP-1:0] have_grid, have_drop;
        logic [10:0]       have;

        have_unit = '0;
        have_tap  = 32'h1;
        have_grid = '0;
        have_drop = '0;
        have      = '0;
        tap[0]    = 0.0;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "adc_core: no +params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "adc_core: cannot read %s", file);
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%s %d %g\n", name, index, value);
            if (got == -1)
                break;
            if (got != 3 || index < 0 || index > 31)
                $fatal(1, "adc_core: unreadable line in %s", file);
            // if, not case: Icarus 13 takes the first item of a case on a string
            if      (name == "c_unit")     begin c_unit[index] = value; have_unit[index] = 1'b1; end
            else if (name == "tap")        begin tap[index]    = value; have_tap[index]  = 1'b1; end
            else if (name == "vin_grid" && index < N_DROP)
                                           begin vin_grid[index] = value; have_grid[index] = 1'b1; end
            else if (name == "vin_drop" && index < N_DROP)
                                           begin vin_drop[index] = value; have_drop[index] = 1'b1; end
            else if (name == "c_top")      begin c_top      = value; have[0] = 1'b1; end
            else if (name == "c_topd")     begin c_topd     = value; have[1] = 1'b1; end
            else if (name == "vrefr_drop") begin vrefr_drop = value; have[2] = 1'b1; end
            else if (name == "vref_drop")  begin vref_drop  = value; have[3] = 1'b1; end
            else if (name == "vos")        begin vos        = value; have[4] = 1'b1; end
            else if (name == "vn_rms")     begin vn_rms     = value; have[5] = 1'b1; end
            else if (name == "temp")       begin temp_c     = value; have[6] = 1'b1; end
            else if (name == "seed")       begin seed       = value; have[7] = 1'b1; end
            else if (name == "noise")      begin noise      = value; have[8] = 1'b1; end
            else if (name == "a_cmp")      begin a_cmp      = value; have[9] = 1'b1; end
            else if (name == "vrefrn_rise") begin vrefrn_rise = value; have[10] = 1'b1; end
            else $fatal(1, "adc_core: unknown parameter %s in %s", name, file);
        end
        $fclose(fd);
        if (!(&have_unit) || !(&have_tap) || !(&have_grid) || !(&have_drop) || !(&have))
            $fatal(1, "adc_core: %s lacks parameters (units %h, taps %h, input %h %h, others %b)",
                   file, have_unit, have_tap, have_grid, have_drop, have);
        for (int k = 1; k < N_DROP; k++)
            if (!(vin_grid[k] > vin_grid[k - 1]))
                $fatal(1, "adc_core: vin_grid of %s does not rise at point %0d", file, k);
        if (!(a_cmp > 0.0 && a_cmp <= 1.0))
            $fatal(1, "adc_core: a_cmp of %s is not an attenuation: %g", file, a_cmp);
        rng = 64'h9E3779B97F4A7C15 * (longint'(seed) + 1);

        c_sum = 0.0;
        for (int i = 0; i < 32; i++)
            c_sum += c_unit[i];
        a_top   = c_sum / (c_sum + c_top);
        vos_vin = vos / a_cmp;
        vn_vin  = vn_rms / a_cmp;
        ktc_rms_top  = $sqrt(K_BOLTZMANN * (temp_c + 273.15) / (c_sum + c_top));
        ktc_rms_topd = $sqrt(K_BOLTZMANN * (temp_c + 273.15) / c_topd);
    end

    // ---- seeded Gaussian draws -------------------------------------------
    // xorshift64* for the uniforms, Box-Muller for the normal

    function automatic real uniform();
        rng = rng ^ (rng >> 12);
        rng = rng ^ (rng << 25);
        rng = rng ^ (rng >> 27);
        return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ---- input drop ------------------------------------------------------
    // VIN is the source behind the benches' 10 kOhm. While sampling, the off
    // drivers' leakage flows through it, most at the fast corner and hot, so
    // the plates take VIN less this drop: linear between the block run's
    // points, and held at its ends.
    function automatic real input_drop(real v);
        if (v <= vin_grid[0])
            return vin_drop[0];
        for (int k = 1; k < N_DROP; k++)
            if (v <= vin_grid[k])
                return vin_drop[k - 1] + (vin_drop[k] - vin_drop[k - 1])
                       * (v - vin_grid[k - 1]) / (vin_grid[k] - vin_grid[k - 1]);
        return vin_drop[N_DROP - 1];
    endfunction

    // ---- clock receiver --------------------------------------------------
    assign CLKI = CLK;

    // ---- sampling --------------------------------------------------------
    // The top plate opens first: its charge, and so the sample, is the
    // plates' input at the falling edge of SMP_TOP. Each array adds its kT/C.
    real vin_held;
    real ktc_top, ktc_topd;

    always @(negedge SMP_TOP) begin
        vin_held = VIN - input_drop(VIN);
        ktc_top  = 0.0;
        ktc_topd = 0.0;
        if (noise != 0.0) begin
            ktc_top  = gauss() * ktc_rms_top;
            ktc_topd = gauss() * ktc_rms_topd;
        end
    end

    // ---- sampling order --------------------------------------------------
    // Bottom plates that open while the top plate is still held (T2) leave
    // their switches' input-dependent charge on TOP, which this model does
    // not know: every decision until the top switch closes again is
    // unknown. Edges at the same instant count as out of order.
    logic bottom_first  = 1'b0;    // SMP fell while SMP_TOP was high
    real  t_top_open    = -1.0;    // last fall of SMP_TOP (ns)
    real  t_bottom_open = -1.0;    // last fall of SMP (ns)

    always @(posedge SMP_TOP)
        bottom_first = 1'b0;

    always @(negedge SMP_TOP) begin
        t_top_open = $realtime;
        if (t_bottom_open == $realtime)
            bottom_first = 1'b1;
    end

    always @(negedge SMP) begin
        t_bottom_open = $realtime;
        if (SMP_TOP !== 1'b0 || t_top_open == $realtime)
            bottom_first = 1'b1;
    end

    // ---- decision --------------------------------------------------------
    // V(TOP)  = VCM + ktc_top + sum c_unit[i] (Vb[i] - vin_held) / (c_sum + c_top)
    // V(TOPD) = VCM + ktc_topd (the dummy's bottom plates stay at VREFN)
    // CMP     = (V(TOPD) - V(TOP)) / a_top - vos / a_cmp + vn_rms / a_cmp * N(0, 1) > 0
    // Both sides are at VIN. The comparator's offset and noise go through its
    // own attenuation a_cmp, which is lower than a_top because the preamp's
    // Miller capacitance pulls TOPD along with TOP (V6).
    // A unit driven two ways, a tap select that is not one-hot while a unit
    // takes the tap, or a sample out of order gives an unknown decision.
    real vrefp, vb, charge, v_top, v_topd, foot;
    logic fault;

    always @(posedge LCLK) begin
        fault = 1'b0;
        vrefp = 0.0;
        foot  = VREFRN + vrefrn_rise;
        if ($countones(TSEL) == 1) begin
            for (int k = 0; k < 32; k++)
                if (TSEL[k])
                    vrefp = foot + tap[k] * (VREFR - vrefr_drop - foot);
        end else if (|TAP)
            fault = 1'b1;

        charge = 0.0;
        for (int i = 0; i < 32; i++) begin
            if (SMP)
                vb = VIN - input_drop(VIN);
            else if (UP[i])
                vb = VREF - vref_drop;
            else if (TAP[i])
                vb = vrefp;
            else if (DN[i])
                vb = VREFN;
            else
                vb = vin_held;    // floating since SMP opened
            if (32'(UP[i]) + 32'(DN[i]) + 32'(TAP[i]) > 1)
                fault = 1'b1;
            charge += c_unit[i] * (vb - vin_held);
        end
        v_top  = VCM + ktc_top + charge / (c_sum + c_top);
        v_topd = VCM + ktc_topd;

        if (fault || bottom_first)
            CMP <= 1'bx;
        else if (noise != 0.0)
            CMP <= ((v_topd - v_top) / a_top - vos_vin + vn_vin * gauss()) > 0.0;
        else
            CMP <= ((v_topd - v_top) / a_top - vos_vin) > 0.0;
    end
endmodule
