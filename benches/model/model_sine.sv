// =============================================================================
// model_sine.sv : model on a coherent full-scale sine
// =============================================================================
`timescale 1ps/1fs

module model_sine;

    real  period_ps = 5000.0;
    real  step_ps   = 10.0;
    real  delay_ps  = 0.0;
    int   samples   = 1024;
    int   cycles    = 497;
    real  amplitude = 0.25;
    real  vin       = 1.0;
    logic clk       = 1'b0;
    logic rst_n     = 1'b0;
    logic [15:1] q;
    logic [3:0]  d;
    string out;
    int    fd;

    haalo_model converter (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .q     (q),
        .d     (d)
    );

    initial begin
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("delay_ps=%f", delay_ps));
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_sine: no +out=FILE");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "model_sine: cannot write %s", out);
    end

    // 200 MS/s clock, high while tracking
    // The first fall, at one period, holds conversion 0, as in the sine bench.
    always #(period_ps / 2) clk = ~clk;

    // input
    // The sine bench's CLK reaches the macro through two inverters, so its
    // sine runs delay_ps ahead of this clock.
    always begin
        vin = 1.0 + amplitude * $sin(6.283185307179586 * cycles / samples
                                     * ($realtime + delay_ps) / period_ps);
        #(step_ps);
    end

    // D of conversion n is registered at the second fall after its hold
    initial begin
        #(period_ps / 4);
        rst_n = 1'b1;
        @(negedge clk);
        @(negedge clk);
        @(negedge clk);
        for (int n = 0; n < samples; n++) begin
            @(posedge clk);
            $fwrite(fd, "%0d\n", d);
            @(negedge clk);
        end
        $fclose(fd);
        $finish;
    end

endmodule
