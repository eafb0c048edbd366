// =============================================================================
// haalo_encoder.sv : bubble-corrected Gray ROM encoder
// =============================================================================
module haalo_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] q,
    output logic [3:0]  d
);

    // capture on the falling edge
    // The fall that starts the next conversion takes Q, because the SR latches
    // hold the last decision until the next strobe, well after that fall, and
    // a slow decision then has most of a period to settle.
    logic [15:1] thermometer;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) thermometer <= '0;
        else        thermometer <= q;
    end

    // three-input majority
    logic [16:0] padded;
    logic [15:1] corrected;

    assign padded = {1'b0, thermometer, 1'b1};

    always_comb begin
        for (int k = 1; k <= 15; k++) begin
            corrected[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
                         | (padded[k-1] & padded[k+1]);
        end
    end

    // one-hot row select
    logic [16:0] level;
    logic [15:0] row;

    assign level = {1'b0, corrected, 1'b1};

    always_comb begin
        for (int k = 0; k <= 15; k++) begin
            row[k] = level[k] & ~level[k+1];
        end
    end

    // Gray ROM, one row per code
    // Every selected row drives the bit lines, so rows that a double bubble
    // leaves selected together read as the OR of their codes.
    function automatic logic [3:0] gray_row(input int code);
        case (code)
            0:  return 4'b0000;
            1:  return 4'b0001;
            2:  return 4'b0011;
            3:  return 4'b0010;
            4:  return 4'b0110;
            5:  return 4'b0111;
            6:  return 4'b0101;
            7:  return 4'b0100;
            8:  return 4'b1100;
            9:  return 4'b1101;
            10: return 4'b1111;
            11: return 4'b1110;
            12: return 4'b1010;
            13: return 4'b1011;
            14: return 4'b1001;
            15: return 4'b1000;
            default: return 4'b0000;
        endcase
    endfunction

    logic [3:0] gray;

    always_comb begin
        gray = '0;
        for (int k = 0; k <= 15; k++) begin
            if (row[k]) gray = gray | gray_row(k);
        end
    end

    // Gray to binary
    logic [3:0] binary;

    assign binary = {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};

    // output register
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) d <= '0;
        else        d <= binary;
    end

endmodule
