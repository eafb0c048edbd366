// =============================================================================
// haalo_encoder_cosim.sv : encoder wrapper for ngspice d_cosim
// =============================================================================
// d_cosim takes one input and one output vector; its first node is the most
// significant bit, so the deck lists RST_N, CLK, then Q15 down to Q1.
module haalo_encoder_cosim (
    input  logic [16:0] pins_in,
    output logic [3:0]  pins_out
);

    haalo_encoder encoder (
        .clk   (pins_in[15]),
        .rst_n (pins_in[16]),
        .q     (pins_in[14:0]),
        .d     (pins_out)
    );

endmodule
