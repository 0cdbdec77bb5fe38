// ============================================================================
// channel_logic.sv -- ring phases to codes and decimated samples
// ============================================================================

`timescale 1ns / 1ps

// PRESCALER_DELAY and RIPPLE_DELAY (ns) put clock-to-output delays on the
// ring-rate flops in simulation. Synthesis ignores them.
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

    logic       clk_rst_n;
    logic       ring_rst_n;
    logic [1:0] gray;
    logic [1:0] gray_half;
    logic [3:0] held_rise;
    logic [3:0] held_fall;

    logic [15:0] sampled_phase;
    logic [1:0]  sampled_gray;
    logic [1:0]  sampled_gray_half;
    logic [3:0]  sampled_held_rise;
    logic [3:0]  sampled_held_fall;
    logic        ring_ready;
    logic [3:0]  fine;
    logic [9:0]  total;

    // resets
    reset_synchroniser u_clk_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (clk_rst_n)
    );

    reset_synchroniser u_ring_reset (
        .clk        (phase[0]),
        .rst_n      (rst_n),
        .rst_sync_n (ring_rst_n)
    );

    // ring-rate counting
    gray_prescaler #(.CLK_TO_Q(PRESCALER_DELAY)) u_prescaler (
        .ring_clk (phase[0]),
        .rst_n    (ring_rst_n),
        .gray     (gray)
    );

    gray_capture #(.CLK_TO_Q(PRESCALER_DELAY)) u_capture (
        .half_clk  (phase[8]),
        .rst_n     (ring_rst_n),
        .gray      (gray),
        .gray_half (gray_half)
    );

    ripple_counter #(.CLK_TO_Q(RIPPLE_DELAY)) u_ripple (
        .count_clk (gray[1]),
        .rst_n     (ring_rst_n),
        .held_rise (held_rise),
        .held_fall (held_fall)
    );

    // clk domain
    phase_sampler #(.WIDTH(29)) u_sampler (
        .clk      (clk),
        .rst_n    (clk_rst_n),
        .async_in ({ring_rst_n, held_fall, held_rise, gray_half, gray, phase}),
        .sampled  ({ring_ready, sampled_held_fall, sampled_held_rise, sampled_gray_half,
                    sampled_gray, sampled_phase})
    );

    fine_decoder u_decoder (
        .snapshot (sampled_phase),
        .fine     (fine)
    );

    phase_total u_total (
        .fine      (fine),
        .gray      (sampled_gray),
        .gray_half (sampled_gray_half),
        .held_rise (sampled_held_rise),
        .held_fall (sampled_held_fall),
        .total     (total)
    );

    first_difference u_difference (
        .clk        (clk),
        .rst_n      (clk_rst_n),
        .ring_ready (ring_ready),
        .total      (total),
        .code       (code),
        .code_valid (code_valid)
    );

    // decimation to the output rate
    sinc2_decimator u_decimator (
        .clk          (clk),
        .rst_n        (clk_rst_n),
        .code         (code),
        .code_valid   (code_valid),
        .sample       (sample),
        .sample_valid (sample_valid)
    );

endmodule
