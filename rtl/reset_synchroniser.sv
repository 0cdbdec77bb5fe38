// ============================================================================
// reset_synchroniser.sv -- asynchronous assert, synchronous release
// ============================================================================

`timescale 1ns / 1ps

module reset_synchroniser (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, meta} <= 2'b00;
        else        {rst_sync_n, meta} <= {meta, 1'b1};

endmodule
