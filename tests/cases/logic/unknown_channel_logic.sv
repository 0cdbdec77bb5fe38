// ============================================================================
// unknown_channel_logic.sv -- channel_logic stand-in with two unknown outputs
// ============================================================================

`timescale 1ns / 1ps

// code is X after rising edge 200 and sample_valid is Z after rising edge
// 300, each for one clock. reset_tb must count each once for each copy.
module channel_logic #(
    parameter real PRESCALER_DELAY = 0.0,
    parameter real RIPPLE_DELAY    = 0.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] phase,
    output logic [9:0]  code,
    output logic        code_valid,
    output logic [23:0] sample,
    output logic        sample_valid
);

    int edges = 0;

    always @(posedge clk) begin
        edges++;
        code         <= edges == 200 ? 10'bx : 10'd5;
        code_valid   <= 1'b1;
        sample       <= 24'd78125;
        sample_valid <= edges == 300 ? 1'bz : edges % 125 == 0;
    end

endmodule
