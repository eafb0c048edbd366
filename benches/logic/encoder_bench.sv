// =============================================================================
// encoder_bench.sv : self-checking encoder bench around the model
// =============================================================================
`timescale 1ps/1fs

module encoder_bench;

    localparam real PERIOD_PS = 5000.0;
    localparam real LSB       = 0.03125;
    localparam int  LATENCY   = 3;

    typedef enum int {RAMP, RANGE, SINGLE, BESIDE, DOUBLE, RESET} kind_t;

    // -------------------------------------------------------------------------
    // Converter and the bubbled encoder
    // -------------------------------------------------------------------------
    // The second encoder takes the model's Q through the bubble mask, so the
    // model's own encoder stays a clean reference on every conversion.
    real         vin   = 1.0;
    logic        clk   = 1'b1;
    logic        rst_n = 1'b0;
    logic [15:1] q;
    logic [15:1] bubbles = '0;
    logic [3:0]  d;
    logic [3:0]  d_bubbled;

    haalo_model converter (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .q     (q),
        .d     (d)
    );

    haalo_encoder bubbled (
        .clk   (clk),
        .rst_n (rst_n),
        .q     (q ^ bubbles),
        .d     (d_bubbled)
    );

    always #(PERIOD_PS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Plan
    // -------------------------------------------------------------------------
    int          plan_kind    [$];
    real         plan_vin     [$];
    logic [15:1] plan_bubbles [$];
    int          reset_assert;
    int          reset_release;

    function automatic real mid_code(input int code);
        return 0.75 + (code + 0.5) * LSB;
    endfunction

    function automatic int ideal_code(input real level);
        int code = 0;
        for (int k = 1; k <= 15; k++) begin
            if (level > 0.75 + k * LSB) code++;
        end
        return code;
    endfunction

    function automatic logic [15:1] bit_mask(input int index);
        return 15'(1) << (index - 1);
    endfunction

    function automatic void add(input kind_t kind, input real level,
                                input logic [15:1] mask);
        plan_kind.push_back(kind);
        plan_vin.push_back(level);
        plan_bubbles.push_back(mask);
    endfunction

    // Inputs sit at mid-code, or an eighth of an LSB off a threshold on the
    // ramp, so the 0.6 % of each step that the model's track pole leaves at
    // the hold never moves a code.
    function automatic void build_plan();
        int start;

        // ramp, four points a code
        for (int i = 0; i < 64; i++) add(RAMP, 0.75 + (i + 0.5) * LSB / 4, '0);

        // beyond both ends, out to the rails
        add(RANGE, 1.26, '0);
        add(RANGE, 1.30, '0);
        add(RANGE, 1.50, '0);
        add(RANGE, 1.80, '0);
        add(RANGE, 0.74, '0);
        add(RANGE, 0.70, '0);
        add(RANGE, 0.50, '0);
        add(RANGE, 0.00, '0);

        // one bubble at every bit of every code
        // A flip of bit code or code + 1 only moves the transition, so those
        // two are left out. A bubble at bit code - 1 or code + 2 leaves the
        // same pattern as a bubble on the code two away, and the majority
        // gives the code between them, so those are held to within one code.
        for (int code = 0; code <= 15; code++) begin
            for (int k = 1; k <= 15; k++) begin
                if (k < code - 1 || k > code + 2)
                    add(SINGLE, mid_code(code), bit_mask(k));
                else if (k == code - 1 || k == code + 2)
                    add(BESIDE, mid_code(code), bit_mask(k));
            end
        end

        // two bubbles within three bits, beside the transition
        for (int code = 0; code <= 15; code++) begin
            if (code >= 3)
                add(DOUBLE, mid_code(code), bit_mask(code - 2) | bit_mask(code - 1));
            if (code >= 4)
                add(DOUBLE, mid_code(code), bit_mask(code - 3) | bit_mask(code - 1));
            if (code <= 12)
                add(DOUBLE, mid_code(code), bit_mask(code + 2) | bit_mask(code + 3));
            if (code <= 11)
                add(DOUBLE, mid_code(code), bit_mask(code + 2) | bit_mask(code + 4));
        end

        // reset asserted between edges, held over four CLK falls
        start = plan_kind.size();
        for (int i = 0; i < 16; i++) add(RESET, mid_code((5 * i + 5) % 16), '0);
        reset_assert  = start + 4;
        reset_release = start + 8;
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int          failures           = 0;
    int          ramp_conversions   = 0;
    int          range_conversions  = 0;
    int          single_conversions = 0;
    int          beside_conversions = 0;
    int          double_conversions = 0;
    int          double_wrong       = 0;
    int          reset_zero_checks  = 0;
    int          reset_code_checks  = 0;
    logic [15:0] ramp_codes         = '0;
    logic [15:1] single_positions   = '0;

    // D shows a code again from the second CLK fall after the release.
    int falls_since_release = 0;

    always @(negedge clk) begin
        if (!rst_n)                       falls_since_release = 0;
        else if (falls_since_release < 2) falls_since_release++;
    end

    function automatic string label(input kind_t kind);
        case (kind)
            RAMP:    return "ramp";
            RANGE:   return "range";
            SINGLE:  return "single bubble";
            BESIDE:  return "bubble beside the transition";
            DOUBLE:  return "double bubble";
            default: return "reset";
        endcase
    endfunction

    function automatic void compare(input string what, input int index, input string path,
                                    input logic [3:0] got, input int expected,
                                    input int tolerance = 0);
        int    error;
        string note;

        error  = int'(got) - expected;
        note   = tolerance > 0 ? " within one code" : "";
        if ($isunknown(got) || error > tolerance || error < -tolerance) begin
            failures++;
            $display("miss: %s, conversion %0d, vin %.4f V, bubbles %b, %s: D %0d, expected %0d%s",
                     what, index, plan_vin[index], plan_bubbles[index], path, got, expected,
                     note);
        end
    endfunction

    function automatic void check_zero(input int index);
        reset_zero_checks++;
        compare("reset held", index, "model encoder", d, 0);
        compare("reset held", index, "bubbled encoder", d_bubbled, 0);
    endfunction

    function automatic void check(input int index);
        kind_t kind;
        int    expected;

        kind = kind_t'(plan_kind[index]);
        if (!rst_n || falls_since_release < 2) begin
            check_zero(index);
            return;
        end

        expected = ideal_code(plan_vin[index]);
        compare(label(kind), index, "model encoder", d, expected);
        if (kind == BESIDE)
            compare(label(kind), index, "bubbled encoder", d_bubbled, expected, 1);
        else if (kind != DOUBLE)
            compare(label(kind), index, "bubbled encoder", d_bubbled, expected);

        case (kind)
            RAMP: begin
                ramp_conversions++;
                ramp_codes[expected] = 1'b1;
            end
            RANGE:  range_conversions++;
            SINGLE: begin
                single_conversions++;
                single_positions |= plan_bubbles[index];
            end
            BESIDE: beside_conversions++;
            DOUBLE: begin
                double_conversions++;
                if (d_bubbled !== 4'(expected)) double_wrong++;
                report_double(plan_bubbles[index], expected);
            end
            default: reset_code_checks++;
        endcase
    endfunction

    localparam string DOUBLE_NOTE =
        "not counted, since three-input majority gates cannot correct two bubbles within three bits";

    function automatic void report_double(input logic [15:1] mask, input int expected);
        int low  = 0;
        int high = 0;
        for (int k = 15; k >= 1; k--) if (mask[k]) low = k;
        for (int k = 1; k <= 15; k++) if (mask[k]) high = k;
        $display("double bubble on code %0d at bits %0d and %0d: encoder gives %0d, %s",
                 expected, low, high, d_bubbled, DOUBLE_NOTE);
    endfunction

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    // Conversion n tracks from the CLK rise before its hold on fall n. Its Q
    // is set 1.5 ns after that fall and taken on fall n + 1, so the bubble
    // mask for conversion n goes on at the rise between. D of conversion n is
    // registered on fall n + 2 and read at the rise LATENCY periods after its
    // own.
    initial begin
        build_plan();

        for (int n = 0; n < plan_kind.size() + LATENCY; n++) begin
            if (n > 0) @(posedge clk);
            if (n >= LATENCY) check(n - LATENCY);

            if (n == 1 || n == reset_release) rst_n = 1'b1;
            if (n < plan_kind.size()) vin = plan_vin[n];
            bubbles = (n >= 1 && n <= plan_kind.size()) ? plan_bubbles[n - 1] : '0;

            if (n == reset_assert) begin
                #1300;
                rst_n = 1'b0;
                #10;
                check_zero(n);
            end
        end

        $display("ramp_conversions = %0d", ramp_conversions);
        $display("ramp_codes = %0d", $countones(ramp_codes));
        $display("range_conversions = %0d", range_conversions);
        $display("single_bubble_conversions = %0d", single_conversions);
        $display("single_bubble_positions = %0d", $countones(single_positions));
        $display("beside_transition_conversions = %0d", beside_conversions);
        $display("double_bubble_conversions = %0d", double_conversions);
        $display("double_bubble_wrong = %0d", double_wrong);
        $display("reset_zero_checks = %0d", reset_zero_checks);
        $display("reset_code_checks = %0d", reset_code_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
