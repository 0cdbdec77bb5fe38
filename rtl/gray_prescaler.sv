// ============================================================================
// gray_prescaler.sv -- two-bit Gray prescaler on phase 0
// ============================================================================

`timescale 1ns / 1ps

// Counts 00, 01, 11, 10, so gray[1] runs at a quarter of the ring rate and
// exactly one flop changes on each edge.
module gray_prescaler #(
    parameter real CLK_TO_Q = 0.0
) (
    input  logic       ring_clk,
    input  logic       rst_n,
    output logic [1:0] gray
);

    always_ff @(posedge ring_clk or negedge rst_n)
        if (!rst_n) gray <= 2'b00;
        else        gray <= #(CLK_TO_Q) {gray[0], ~gray[1]};

endmodule
