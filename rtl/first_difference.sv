// ============================================================================
// first_difference.sv -- code as the first difference of the total
// ============================================================================

`timescale 1ns / 1ps

// A code is flagged valid only when the ring moved in the period before it,
// in its own period and in the period after, because a ring that starts or
// stops inside a period gives a part of a code. The code therefore leaves one
// clock after its period. ring_ready is the ring-side reset seen through the
// synchronisers, and two clocks must pass after it before any code is valid.
module first_difference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ring_ready,
    input  logic [9:0] total,
    output logic [9:0] code,
    output logic       code_valid
);

    logic [9:0] previous;
    logic [1:0] settled;
    logic [1:0] moved;
    logic       moving;

    assign moving = total != previous;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous <= 10'd0;
            code     <= 10'd0;
            settled  <= 2'b00;
            moved    <= 2'b00;
        end else begin
            previous <= total;
            code     <= total - previous;
            settled  <= ring_ready ? {settled[0], 1'b1} : 2'b00;
            moved    <= settled[0] ? {moved[0], moving} : 2'b00;
        end

    assign code_valid = settled[1] & (&moved) & moving;

endmodule
