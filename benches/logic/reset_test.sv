// =============================================================================
// reset_test.sv : encoder outputs known from reset on
// =============================================================================
`timescale 1ps/1fs

module reset_test;

    localparam real PERIOD_PS = 5000.0;

    typedef enum int {POWER_UP, HELD, RELEASED, RUNNING} window_t;

    // every input unknown until reset is asserted
    logic        clk;
    logic        rst_n;
    logic [15:1] q;
    logic [3:0]  d;
    bit          clock_on = 1'b0;
    window_t     window   = POWER_UP;

    haalo_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .q     (q),
        .d     (d)
    );

    always begin
        wait (clock_on);
        #(PERIOD_PS / 2) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------
    // Four samples a period, an eighth of a period off every CLK edge and off
    // the reset edges.
    int held_samples          = 0;
    int running_samples       = 0;
    int unknown_in_reset      = 0;
    int unknown_after_release = 0;

    function automatic int unknown_bits();
        int count = 0;
        for (int b = 0; b < 4; b++) begin
            if ($isunknown(d[b])) count++;
        end
        return count;
    endfunction

    initial begin
        #(PERIOD_PS / 8);
        forever begin
            case (window)
                HELD: begin
                    held_samples++;
                    unknown_in_reset += unknown_bits();
                end
                RUNNING: begin
                    running_samples++;
                    unknown_after_release += unknown_bits();
                end
                default: ;
            endcase
            #(PERIOD_PS / 4);
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    function automatic logic [15:1] thermometer(input int code);
        return 15'((32'd1 << code) - 1);
    endfunction

    initial begin
        #(2 * PERIOD_PS);

        // reset asserted with the clock stopped high, then running
        rst_n  = 1'b0;
        clk    = 1'b1;
        q      = thermometer(9);
        window = HELD;
        #(2 * PERIOD_PS);
        clock_on = 1'b1;
        #(2 * PERIOD_PS + PERIOD_PS / 4);

        // release, two CLK falls, then a new code every period
        rst_n  = 1'b1;
        window = RELEASED;
        repeat (2) @(negedge clk);
        window = RUNNING;
        for (int i = 0; i < 8; i++) begin
            @(posedge clk);
            q = thermometer((7 * i + 3) % 16);
        end
        @(negedge clk);
        @(negedge clk);

        $display("held_samples = %0d", held_samples);
        $display("running_samples = %0d", running_samples);
        $display("unknown_in_reset = %0d", unknown_in_reset);
        $display("unknown_after_release = %0d", unknown_after_release);
        $display("unknown_outputs = %0d", unknown_in_reset + unknown_after_release);
        $finish;
    end

endmodule
