// ============================================================================
// phase_sampler.sv -- two-flop synchronisers into the clk domain
// ============================================================================

`timescale 1ns / 1ps

module phase_sampler #(
    parameter int WIDTH = 29
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] async_in,
    output logic [WIDTH-1:0] sampled
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta    <= '0;
            sampled <= '0;
        end else begin
            meta    <= async_in;
            sampled <= meta;
        end

endmodule
