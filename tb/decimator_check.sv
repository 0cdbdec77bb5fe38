// ============================================================================
// decimator_check.sv -- reference sum behind the sinc-squared decimator
// ============================================================================

`timescale 1ns / 1ps

// LATENCY is the count of rising clock edges from the release of rst_n to the
// first edge at which the decimator runs: 1 when rst_n drives it directly, 3
// behind the two-flop reset synchroniser of channel_logic. The outputs are
// read at the falling edge after each rising one.
module decimator_check #(
    parameter string NAME    = "decimator",
    parameter int    LATENCY = 1
) (
    input logic        clk,
    input logic        rst_n,
    input logic [9:0]  code,
    input logic        code_valid,
    input logic [23:0] sample,
    input logic        sample_valid
);

    localparam int RATIO = 125;
    localparam int SPAN  = 2 * RATIO - 1;
    localparam int SHOWN = 20;

    int checks        = 0;
    int failures      = 0;
    int valid_samples = 0;

    int after_release = 0;
    int index         = -1;
    bit reset_pulse   = 1'b1;

    int codes  [$];
    bit valids [$];

    always @(negedge rst_n) reset_pulse = 1'b1;

    // inputs as the decimator sees them
    always @(posedge clk) begin
        if (!rst_n || reset_pulse) begin
            after_release = rst_n ? 1 : 0;
            reset_pulse   = 1'b0;
            codes.delete();
            valids.delete();
        end else begin
            after_release++;
        end

        index = after_release - LATENCY;
        if (index >= 0) begin
            codes.push_back(code_valid === 1'b1 ? int'(code) : 0);
            valids.push_back(code_valid === 1'b1);
            if (codes.size() > SPAN + 1) begin
                void'(codes.pop_front());
                void'(valids.pop_front());
            end
        end
    end

    function automatic longint reference_sum();
        longint sum = 0;
        for (int j = 0; j < SPAN; j++)
            sum += longint'(codes[j]) * (j < RATIO ? j + 1 : SPAN - j);
        return sum;
    endfunction

    function automatic bit window_valid();
        if (valids.size() < SPAN + 1)
            return 1'b0;
        for (int j = 0; j < SPAN; j++)
            if (!valids[j])
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %s at %0.3f ns: %s", NAME, $realtime, message);
    endtask

    // outputs after each edge
    always @(negedge clk) begin
        if (!rst_n || reset_pulse || index < 0) begin
            if (sample_valid !== 1'b0)
                fail("sample_valid high in reset");
        end else if (index % RATIO == RATIO - 1) begin
            // The window of the sample taken at edge n is edges n - 249 to
            // n - 1, the oldest SPAN entries of the queue.
            checks++;
            if (sample_valid !== window_valid()) begin
                fail($sformatf("sample_valid %b at output edge %0d, expected %b",
                               sample_valid, index, window_valid()));
            end else if (sample_valid === 1'b1) begin
                valid_samples++;
                checks++;
                if (longint'(sample) != reference_sum())
                    fail($sformatf("sample %0d, expected %0d", sample, reference_sum()));
            end
        end else if (sample_valid !== 1'b0) begin
            checks++;
            fail($sformatf("sample_valid high at edge %0d, off the output rate", index));
        end
    end

endmodule
