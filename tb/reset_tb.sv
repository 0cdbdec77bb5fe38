// ============================================================================
// reset_tb.sv -- unknown outputs of channel_logic around random resets
// ============================================================================

`timescale 1ns / 1fs

// The outputs (code, code_valid, sample, sample_valid) of both copies are read
// at the falling edge after each rising clock edge, from the second rising
// edge after the first release of rst_n (when the clock-side reset
// synchroniser lets go) to the end of the run, through the later resets too.
// An output with any bit at X or Z counts once for that clock.
module reset_tb;

    localparam real CLK_PERIOD = 40.0;
    localparam int  COPIES     = 2;
    localparam int  EVENTS     = 80;
    localparam int  SHOWN      = 20;

    // slow-corner clock-to-output of sg13g2_dfrbpq_1, as in logic_tb
    localparam real SLOW_PRESCALER = 0.456;
    localparam real SLOW_RIPPLE    = 0.422;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [15:0] phase;
    logic        ring_enable = 1'b1;
    real         ring_period = 2.5;

    logic [9:0]  code         [COPIES];
    logic        code_valid   [COPIES];
    logic [23:0] sample       [COPIES];
    logic        sample_valid [COPIES];

    string copy_name [COPIES] = '{"ideal", "slow"};

    int seed            = 41;
    int checked_clocks  = 0;
    int unknown_outputs = 0;
    int valid_samples   = 0;
    int released_edges  = 0;

    ring #(.SEED(9)) u_ring (
        .enable (ring_enable),
        .period (ring_period),
        .phase  (phase)
    );

    channel_logic u_ideal (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code(code[0]), .code_valid(code_valid[0]),
        .sample(sample[0]), .sample_valid(sample_valid[0])
    );

    channel_logic #(.PRESCALER_DELAY(SLOW_PRESCALER), .RIPPLE_DELAY(SLOW_RIPPLE)) u_slow (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code(code[1]), .code_valid(code_valid[1]),
        .sample(sample[1]), .sample_valid(sample_valid[1])
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    always @(posedge clk)
        if (released_edges > 0 || rst_n === 1'b1)
            released_edges++;

    task automatic count_unknown(input int d, input string name, input bit unknown);
        if (unknown) begin
            unknown_outputs++;
            if (unknown_outputs <= SHOWN)
                $display("FAIL %s at %0.3f ns: %s unknown", copy_name[d], $realtime, name);
        end
    endtask

    always @(negedge clk)
        if (released_edges >= 2) begin
            checked_clocks++;
            for (int d = 0; d < COPIES; d++) begin
                count_unknown(d, "code", $isunknown(code[d]));
                count_unknown(d, "code_valid", $isunknown(code_valid[d]));
                count_unknown(d, "sample", $isunknown(sample[d]));
                count_unknown(d, "sample_valid", $isunknown(sample_valid[d]));
                valid_samples += sample_valid[d] === 1'b1;
            end
        end

    // ------------------------------------------------------------------------
    // Random resets and ring interruptions
    // ------------------------------------------------------------------------

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic pulse_reset();
        rst_n = 1'b0;
        #(uniform(1.0, 4.0 * CLK_PERIOD));
        rst_n = 1'b1;
    endtask

    initial begin
        // rst_n goes from X to 0 after time 0, so the flops see the edge
        #1 rst_n = 1'b0;
        #(3.0 * CLK_PERIOD) rst_n = 1'b1;

        for (int n = 0; n < EVENTS; n++) begin
            #(uniform(1.0, 12.0 * CLK_PERIOD));
            case ($dist_uniform(seed, 0, 3))
                0: pulse_reset();
                1: begin
                    ring_enable = 1'b0;
                    #(uniform(5.0, 6.0 * CLK_PERIOD));
                    ring_enable = 1'b1;
                end
                2: begin
                    ring_enable = 1'b0;
                    #(uniform(1.0, 2.0 * CLK_PERIOD));
                    pulse_reset();
                    #(uniform(1.0, 4.0 * CLK_PERIOD));
                    ring_enable = 1'b1;
                end
                default: ring_period = uniform(1.25, 10.0);
            endcase
        end

        // a last stretch long enough for valid samples
        #(450.0 * CLK_PERIOD);

        $display("checked_clocks = %0d", checked_clocks);
        $display("valid_samples = %0d", valid_samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
