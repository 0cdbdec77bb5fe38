// ============================================================================
// gray_capture.sv -- Gray state copied on phase 8
// ============================================================================

`timescale 1ns / 1ps

// phase[8] rises half a ring period after the prescaler's edge, so the copy
// is always taken from settled flops.
module gray_capture #(
    parameter real CLK_TO_Q = 0.0
) (
    input  logic       half_clk,
    input  logic       rst_n,
    input  logic [1:0] gray,
    output logic [1:0] gray_half
);

    always_ff @(posedge half_clk or negedge rst_n)
        if (!rst_n) gray_half <= 2'b00;
        else        gray_half <= #(CLK_TO_Q) gray;

endmodule
