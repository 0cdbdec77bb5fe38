// ============================================================================
// ripple_counter.sv -- coarse ripple counter and its holding registers
// ============================================================================

`timescale 1ns / 1ps

// The counter steps on the falling edge of the prescaler's upper bit (Gray
// 10 to 00) and needs up to four clock-to-output delays to settle. Each
// holding register is read only while it is at least one ring period away
// from its own edge, so the sampler never sees a carry in flight.
module ripple_counter #(
    parameter real CLK_TO_Q = 0.0
) (
    input  logic       count_clk,
    input  logic       rst_n,
    output logic [3:0] held_rise,
    output logic [3:0] held_fall
);

    logic [3:0] count;
    logic [3:0] stage_clk;

    assign stage_clk = {count[2:0], count_clk};

    // ripple stages
    //
    // The count leaves reset at 1, the value that the holding registers'
    // reset of 0 stands for, because with 0 the total falls back by one group
    // at the third phase[0] edge after the release. Stage 0 keeps its bit
    // inverted, so every stage is still a flop with a reset to 0.
    for (genvar i = 0; i < 4; i++) begin : g_stage
        logic q;

        always_ff @(negedge stage_clk[i] or negedge rst_n)
            if (!rst_n) q <= 1'b0;
            else        q <= #(CLK_TO_Q) ~q;

        assign count[i] = i == 0 ? ~q : q;
    end

    // copy two ring periods after the counter's edge
    always_ff @(posedge count_clk or negedge rst_n)
        if (!rst_n) held_rise <= 4'd0;
        else        held_rise <= count;

    // copy on the counter's own edge, taking the count from before the step
    always_ff @(negedge count_clk or negedge rst_n)
        if (!rst_n) held_fall <= 4'd0;
        else        held_fall <= count;

endmodule
