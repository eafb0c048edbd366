// =============================================================================
// model_steps.sv : model on a list of held inputs
// =============================================================================
`timescale 1ps/1fs

module model_steps;

    real  period_ps = 5000.0;
    real  change_ps = 500.0;
    real  vin;
    logic clk       = 1'b0;
    logic rst_n     = 1'b0;
    logic [15:1] q;
    logic [3:0]  d;
    real  inputs [$];
    string source;
    string out;
    int    fd;

    haalo_model converter (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .q     (q),
        .d     (d)
    );

    // input list, one volt value a line
    initial begin
        real value;
        if (!$value$plusargs("inputs=%s", source)) $fatal(1, "model_steps: no +inputs=FILE");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_steps: no +out=FILE");
        fd = $fopen(source, "r");
        if (fd == 0) $fatal(1, "model_steps: cannot open %s", source);
        while ($fscanf(fd, "%f\n", value) == 1) inputs.push_back(value);
        if (!$feof(fd) || inputs.size() == 0) $fatal(1, "model_steps: unreadable %s", source);
        $fclose(fd);
        vin = inputs[0];
    end

    // clock as in the sine bench, first hold at one period
    always #(period_ps / 2) clk = ~clk;

    // Input n is held at fall n + 1 and replaced 0.5 ns after it, as in the
    // transistor decks.
    initial begin
        #(period_ps / 4);
        rst_n = 1'b1;
        for (int n = 0; n < inputs.size(); n++) begin
            @(negedge clk);
            #(change_ps);
            if (n + 1 < inputs.size()) vin = inputs[n + 1];
        end
    end

    // D of input n is registered two falls after its hold
    initial begin
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "model_steps: cannot write %s", out);
        repeat (3) @(negedge clk);
        for (int n = 0; n < inputs.size(); n++) begin
            @(posedge clk);
            $fwrite(fd, "%0d\n", d);
            @(negedge clk);
        end
        $fclose(fd);
        $finish;
    end

endmodule
