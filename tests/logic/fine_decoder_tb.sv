// ============================================================================
// fine_decoder_tb.sv -- clean and bubbled snapshots through fine_decoder
// ============================================================================

`timescale 1ns / 1ps

module fine_decoder_tb;

    logic [15:0] snapshot;
    logic [3:0]  fine;

    int failures = 0;
    int checked  = 0;

    fine_decoder u_decoder (.snapshot(snapshot), .fine(fine));

    // ones at lead - 7 ... lead
    function automatic logic [15:0] run_at(input int lead);
        logic [15:0] pattern = '0;
        for (int k = 0; k < 8; k++)
            pattern[(lead - k + 16) % 16] = 1'b1;
        return pattern;
    endfunction

    function automatic int distance(input int a, input int b);
        int d = (a - b + 16) % 16;
        return d > 8 ? 16 - d : d;
    endfunction

    task automatic expect_near(input logic [15:0] pattern, input int lead, input int tolerance);
        snapshot = pattern;
        #1;
        checked++;
        if ($isunknown(fine) || distance(fine, lead) > tolerance) begin
            failures++;
            $display("FAIL snapshot %b: fine %0d, expected %0d +/- %0d", pattern, fine, lead, tolerance);
        end
    endtask

    // bits next to the leading edge (lead - 1 ... lead + 2) and the trailing
    // edge (lead - 9 ... lead - 6)
    int edge_bits [8] = '{-1, 0, 1, 2, -9, -8, -7, -6};

    logic [15:0] pattern;

    initial begin
        for (int lead = 0; lead < 16; lead++) begin
            expect_near(run_at(lead), lead, 0);

            foreach (edge_bits[i]) begin
                pattern = run_at(lead);
                pattern[(lead + edge_bits[i] + 16) % 16] ^= 1'b1;
                expect_near(pattern, lead, 1);
            end

            // one bubble at each edge together
            foreach (edge_bits[i])
                foreach (edge_bits[j])
                    if (i < 4 && j >= 4) begin
                        pattern = run_at(lead);
                        pattern[(lead + edge_bits[i] + 16) % 16] ^= 1'b1;
                        pattern[(lead + edge_bits[j] + 16) % 16] ^= 1'b1;
                        expect_near(pattern, lead, 1);
                    end
        end

        $display("checked_snapshots = %0d", checked);
        $display("failures = %0d", failures);
        if (failures != 0 || checked == 0)
            $fatal(1, "fine_decoder_tb failed");
        $finish;
    end

endmodule
