// ============================================================================
// sinc2_decimator.sv -- sinc-squared decimation of the codes by 125
// ============================================================================

`timescale 1ns / 1ps

// Two integrators at the clock rate and two combs at the output rate. The
// DC gain is 125 * 125, so a full code of 1023 still fits in 24 bits and the
// wrap-around of the integrators cancels in the combs. A sample is flagged
// valid only when every code that it weighs was valid, the 249 codes before
// its own clock edge.
module sinc2_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    input  logic        code_valid,
    output logic [23:0] sample,
    output logic        sample_valid
);

    localparam int RATIO = 125;
    localparam int SPAN  = 2 * RATIO - 1;

    logic [23:0] integral1;
    logic [23:0] integral2;
    logic [23:0] integral2_next;
    logic [23:0] comb1;
    logic [23:0] last_decimated;
    logic [23:0] last_comb1;
    logic [6:0]  phase;
    logic [8:0]  valid_run;

    assign integral2_next = integral2 + integral1;
    assign comb1          = integral2_next - last_decimated;

    // integrators
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integral1 <= '0;
            integral2 <= '0;
        end else begin
            integral1 <= integral1 + (code_valid ? 24'(code) : 24'd0);
            integral2 <= integral2_next;
        end

    // valid codes in a row
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            valid_run <= '0;
        else if (!code_valid)
            valid_run <= '0;
        else if (valid_run != 9'(SPAN))
            valid_run <= valid_run + 9'd1;

    // combs at the output rate
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase          <= '0;
            last_decimated <= '0;
            last_comb1     <= '0;
            sample         <= '0;
            sample_valid   <= 1'b0;
        end else if (phase == 7'(RATIO - 1)) begin
            phase          <= '0;
            last_decimated <= integral2_next;
            last_comb1     <= comb1;
            sample         <= comb1 - last_comb1;
            sample_valid   <= valid_run == 9'(SPAN);
        end else begin
            phase        <= phase + 7'd1;
            sample_valid <= 1'b0;
        end

endmodule
