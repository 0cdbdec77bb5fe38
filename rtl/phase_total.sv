// ============================================================================
// phase_total.sv -- ring phase modulo 1024 sixteenths
// ============================================================================

`timescale 1ns / 1ps

module phase_total (
    input  logic [3:0] fine,
    input  logic [1:0] gray,
    input  logic [1:0] gray_half,
    input  logic [3:0] held_rise,
    input  logic [3:0] held_fall,
    output logic [9:0] total
);

    logic [1:0] state;
    logic [1:0] state_half;
    logic [1:0] step;
    logic [3:0] group;

    // Gray to binary
    assign state      = {gray[1], ^gray};
    assign state_half = {gray_half[1], ^gray_half};

    always_comb begin
        // Prescaler state. In the first half period (fine 0 to 7) the Gray
        // flops may still be settling from the phase[0] edge (0.13 to
        // 0.28 ns), so the copy taken on phase[8] one half period earlier is
        // used, advanced by one.
        step = (fine < 4'd8) ? state_half + 2'd1 : state;

        // Ripple copy that is furthest from its own edge. held_fall is one
        // group behind all through a group, held_rise is current from step 2
        // on and one behind before it.
        case (step)
            2'd1, 2'd2: group = held_fall + 4'd1;
            2'd3:       group = held_rise;
            default:    group = held_rise + 4'd1;
        endcase

        total = {group, step, fine};
    end

endmodule
