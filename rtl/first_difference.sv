// ============================================================================
// first_difference.sv -- code as the first difference of the total
// ============================================================================

`timescale 1ns / 1ps

// code is combinational from the synchroniser's second stage, so the first
// valid code, the difference of the first two samples, comes on the third
// clock after reset.
module first_difference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] total,
    output logic [9:0] code,
    output logic       code_valid
);

    logic [9:0] previous;
    logic [2:0] filled;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous <= 10'd0;
            filled   <= 3'b000;
        end else begin
            previous <= total;
            filled   <= {filled[1:0], 1'b1};
        end

    assign code       = total - previous;
    assign code_valid = filled[2];

endmodule
