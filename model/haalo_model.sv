// =============================================================================
// haalo_model.sv : real-number model of the HAALO converter
// =============================================================================
`timescale 1ps/1fs

module haalo_model (
    input  real         vin,
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:1] q,
    output logic [3:0]  d
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // The defaults are an ideal converter. A run reads the figures of its own
    // block simulations from the file named by +params=FILE, one "name value"
    // line each; times are in ps, voltages in V.
    real step_ps      = 10.0;      // integration step
    real hold_ps      = 100.0;     // CLK fall to the start of PHI1's fall
    real track_ps     = 160.0;     // CLK rise to PHI1 rise
    real release_ps   = 100.0;     // CLK fall to the equalizer release
    real strobe_ps    = 1000.0;    // CLK fall to PHI2 rise
    real decide_ps    = 500.0;     // PHI2 rise to Q
    real tau_track_ps = 470.0;     // VIN to VH through the source and switch
    real start_share  = 1.0;       // share of the step left once the track start has shared charge
    real dip          = 0.0;       // VH pulled down by that charge sharing
    real tau_pre_ps   = 1000.0;    // preamplifier output pole
    real pedestal     = 0.0;       // VH at the strobe less VH at the hold, mid-scale
    real gain         = 1.0;       // slope of that map
    real curvature    = 0.0;       // its second-order term, per volt
    real bounce_mid   = 0.0;       // tap 8 at the strobe, per volt of VH step
    real noise        = 0.0;       // input-referred comparator noise, rms
    int  seed         = 1;         // noise draws
    real threshold [1:15];

    string       file;
    string       name;
    int unsigned state;

    initial begin
        int  fd;
        int  index;
        real value;

        for (int k = 1; k <= 15; k++) threshold[k] = 0.75 + k * 0.03125;

        if ($value$plusargs("params=%s", file)) begin
            fd = $fopen(file, "r");
            if (fd == 0) $fatal(1, "haalo_model: cannot open %s", file);
            while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
                // Icarus takes no case on a string
                if      (name == "step_ps")      step_ps      = value;
                else if (name == "hold_ps")      hold_ps      = value;
                else if (name == "track_ps")     track_ps     = value;
                else if (name == "release_ps")   release_ps   = value;
                else if (name == "strobe_ps")    strobe_ps    = value;
                else if (name == "decide_ps")    decide_ps    = value;
                else if (name == "tau_track_ps") tau_track_ps = value;
                else if (name == "tau_pre_ps")   tau_pre_ps   = value;
                else if (name == "start_share")  start_share  = value;
                else if (name == "dip")          dip          = value;
                else if (name == "gain")         gain         = value;
                else if (name == "pedestal")     pedestal     = value;
                else if (name == "curvature")    curvature    = value;
                else if (name == "bounce_mid")   bounce_mid   = value;
                else if (name == "noise")        noise        = value;
                else if (name == "seed")         seed         = int'(value);
                else if (name.len() > 10 && name.substr(0, 9) == "threshold_") begin
                    string digits;
                    digits = name.substr(10, name.len() - 1);
                    index  = digits.atoi();
                    if (index < 1 || index > 15)
                        $fatal(1, "haalo_model: no comparator %s", name);
                    threshold[index] = value;
                end
                else $fatal(1, "haalo_model: unknown parameter %s", name);
            end
            if (!$feof(fd)) $fatal(1, "haalo_model: unreadable line in %s", file);
            $fclose(fd);
        end
        state = 32'h2545F491 ^ seed;
        if (state == 0) state = 1;
    end

    // -------------------------------------------------------------------------
    // Track-and-hold
    // -------------------------------------------------------------------------
    // VH follows VIN through one pole while PHI1 is high, from a start at
    // which the bootstrap has shared its charge with VH and pulled it down by
    // dip, whatever the step. What VH does from the hold to the strobe (the
    // switch's pedestal and the step that the fifteen equalizer releases put
    // on the floating node) is one parabola in VH.
    real vh       = 1.0;
    real vh_held  = 1.0;
    real vh_last  = 1.0;
    bit  tracking = 1'b1;

    always begin
        #(step_ps);
        if (tracking) vh = vin + (vh - vin) * $exp(-step_ps / tau_track_ps);
    end

    always @(posedge clk) begin
        #(track_ps);
        if (clk) begin
            vh       = vin + start_share * (vh - vin) - dip;
            tracking = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------
    // Each preamplifier starts from balance at the equalizer release and
    // integrates VH less its tap through its output pole, so the strobe sees
    // VH(t) weighted by exp(-(strobe - t) / tau_pre) from the release on. A
    // release ahead of the hold lets the tracking VH in.
    real weight_sum;
    real weighted_vh;

    function automatic real weight(input real from_ps, input real to_ps);
        return tau_pre_ps * ($exp(-(strobe_ps - to_ps) / tau_pre_ps)
                           - $exp(-(strobe_ps - from_ps) / tau_pre_ps));
    endfunction

    always @(negedge clk) begin
        real start;

        weight_sum  = 0.0;
        weighted_vh = 0.0;

        // release ahead of the hold
        if (release_ps < hold_ps) begin
            #(release_ps);
            for (real t = release_ps; t < hold_ps; t += step_ps) begin
                weighted_vh += vh * weight(t, t + step_ps);
                weight_sum  += weight(t, t + step_ps);
                #(step_ps);
            end
        end else begin
            #(hold_ps);
        end

        // hold, pedestal and equalizer step
        tracking = 1'b0;
        vh_last  = vh_held;
        vh_held  = 1.0 + pedestal + gain * (vh - 1.0) + curvature * (vh - 1.0) ** 2;
        vh       = vh_held;

        // held VH up to the strobe
        start        = (release_ps > hold_ps) ? release_ps : hold_ps;
        weighted_vh += vh * weight(start, strobe_ps);
        weight_sum  += weight(start, strobe_ps);
        #(strobe_ps - hold_ps);
        decide(weighted_vh / weight_sum);
    end

    // Tap bounce left at the strobe follows the VH step from the last sample,
    // largest at mid-ladder and zero at the stiff ends. Q gets one delayed
    // write of the whole vector, because Verilator keeps only the last of
    // several delayed writes to bits of one variable.
    logic [15:1] decisions;

    task automatic decide(input real seen);
        real shift;
        for (int k = 1; k <= 15; k++) begin
            shift = bounce_mid * k * (16 - k) / 64.0 * (vh_held - vh_last);
            decisions[k] = seen + noise * gaussian() > threshold[k] + shift;
        end
        q <= #(decide_ps) decisions;
    endtask

    // comparator noise draws
    // A 32-bit xorshift keeps the draws the same in every simulator.
    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // -------------------------------------------------------------------------
    // Encoder
    // -------------------------------------------------------------------------
    haalo_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .q     (q),
        .d     (d)
    );

endmodule
