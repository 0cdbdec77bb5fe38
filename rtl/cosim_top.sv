// ============================================================================
// cosim_top.sv -- channel logic with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// vlnggen reorders separate ports, so the logic is reached through one input
// and one output vector.
module cosim_top (
    input  logic [17:0] in_vec,
    output logic [10:0] out_vec
);

    // The decimated samples stay inside, because the channel bench judges codes.
    logic [23:0] sample;
    logic        sample_valid;

    channel_logic u_logic (
        .clk          (in_vec[16]),
        .rst_n        (in_vec[17]),
        .phase        (in_vec[15:0]),
        .code         (out_vec[9:0]),
        .code_valid   (out_vec[10]),
        .sample       (sample),
        .sample_valid (sample_valid)
    );

endmodule
