// ============================================================================
// ring.sv -- sixteen ring phases from the period and edge spacing
// ============================================================================

`timescale 1ns / 1fs

// Rising edge k of phase k mod 16 follows edge k-1 by period * share[k-1]
// plus a normal jitter draw of jitter_rms. Phase (k + 8) mod 16 falls on the
// same edge. period and share may change at any time and apply from the next
// edge on. The ring stops while enable is low and restarts from where it was.
module ring #(
    parameter int SEED = 1
) (
    input  logic        enable,
    input  real         period,
    output logic [15:0] phase
);

    real share [16];
    real jitter_rms = 0.0;
    int  seed       = SEED;
    int  next_edge  = 0;

    initial begin
        foreach (share[i]) share[i] = 1.0 / 16.0;
        phase = 16'hff00;
    end

    // edge generator
    always begin
        wait (enable && period > 0.0);
        #(period * share[(next_edge + 15) % 16]
          + jitter_rms * $dist_normal(seed, 0, 1000000) / 1.0e6);
        if (enable) begin
            phase[next_edge]            = 1'b1;
            phase[(next_edge + 8) % 16] = 1'b0;
            next_edge                   = (next_edge + 1) % 16;
        end
    end

endmodule
