// ============================================================================
// fine_decoder.sv -- ring snapshot to sixteenths of a period
// ============================================================================

`timescale 1ns / 1ps

// A clean snapshot is a circular run of eight ones ending at the phase that
// rose last. A three-input majority over each bit and its two neighbours
// removes a single bubble at either edge of the run, after which the
// leading edge is the only 1-to-0 step going up in index.
module fine_decoder (
    input  logic [15:0] snapshot,
    output logic [3:0]  fine
);

    logic [15:0] cleaned;
    logic [15:0] leading;

    for (genvar k = 0; k < 16; k++) begin : g_bit
        localparam int BELOW = (k + 15) % 16;
        localparam int ABOVE = (k + 1) % 16;

        assign cleaned[k] = (snapshot[BELOW] & snapshot[k]) | (snapshot[k] & snapshot[ABOVE])
                          | (snapshot[BELOW] & snapshot[ABOVE]);
    end

    for (genvar k = 0; k < 16; k++) begin : g_edge
        assign leading[k] = cleaned[k] & ~cleaned[(k + 1) % 16];
    end

    always_comb begin
        fine = 4'd0;
        for (int k = 0; k < 16; k++)
            if (leading[k]) fine = fine | 4'(k);
    end

endmodule
